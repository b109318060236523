settle: peaking gate biases after a step of drive from none to P_rated
.include benches/amplifier.inc
.include benches/rated.inc
.param amplitude='sqrt(8*50*1e-3*pwr(10, prated_dbm/10))'

* drive stepped at 20 ns from none to the rated drive, with a 50 ps edge
bsource source 0 v = pwl(time, 0, 0, 20n, 0, 20.05n, {amplitude}, 1u, {amplitude}) * sin(15.0796447e9*time)
rsource source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
save v(xpa.g_p1) v(xpa.g_p2) v(xpa.vcas_m) v(xpa.vcas_p) v(xpa.vcas_d)

* sample 80 points a cycle so that a cycle average has no aliasing
let period = 1/2.4e9
let step = period/80
tran $&step 300n 0 $&step
linearize v(xpa.g_p1) v(xpa.g_p2) v(xpa.vcas_m) v(xpa.vcas_p) v(xpa.vcas_d)

* average each cycle after the step and find the last one off its final value by 5 mV
let start = 20n
let cycles = floor((300n - start)/period)
let first = floor(start/step + 0.5)
let final_from = first + 80*(cycles - 12)
let final_to = first + 80*cycles - 1
let final1 = mean(v(xpa.g_p1)[final_from, final_to])
let final2 = mean(v(xpa.g_p2)[final_from, final_to])
let before1 = mean(v(xpa.g_p1)[first - 800, first - 1])
let before2 = mean(v(xpa.g_p2)[first - 800, first - 1])
let last1 = 0
let last2 = 0
let k = 0
while k < cycles
  let a = first + 80*k
  let b = a + 79
  let average1 = mean(v(xpa.g_p1)[a, b])
  let average2 = mean(v(xpa.g_p2)[a, b])
  if abs(average1 - final1) > 5m
    let last1 = (k + 1)*period
  end
  if abs(average2 - final2) > 5m
    let last2 = (k + 1)*period
  end
  let k = k + 1
end

* report both gates and the larger
let settle1_ns = last1*1e9
let settle2_ns = last2*1e9
let bias_settle_ns = settle1_ns
if settle2_ns > settle1_ns
  let bias_settle_ns = settle2_ns
end
* the cascode voltages the same way, since the cells' mid nodes pull charge from them at each step
let finalm = mean(v(xpa.vcas_m)[final_from, final_to])
let finalp = mean(v(xpa.vcas_p)[final_from, final_to])
let finald = mean(v(xpa.vcas_d)[final_from, final_to])
let lastc = 0
let dipc = 0
let k = 0
while k < cycles
  let a = first + 80*k
  let b = a + 79
  let offm = abs(mean(v(xpa.vcas_m)[a, b]) - finalm)
  let offp = abs(mean(v(xpa.vcas_p)[a, b]) - finalp)
  let offd = abs(mean(v(xpa.vcas_d)[a, b]) - finald)
  let off = offm
  if offp > off
    let off = offp
  end
  if offd > off
    let off = offd
  end
  if off > dipc
    let dipc = off
  end
  if off > 5m
    let lastc = (k + 1)*period
  end
  let k = k + 1
end
let cascode_settle_ns = lastc*1e9
let cascode_dip_mv = dipc*1e3

let drift1_mv = (final1 - before1)*1e3
let drift2_mv = (final2 - before2)*1e3
echo "bias_settle_p1_ns = $&settle1_ns"
echo "bias_settle_p2_ns = $&settle2_ns"
echo "gate_p1_shift_mv = $&drift1_mv"
echo "gate_p2_shift_mv = $&drift2_mv"
echo "bias_settle_ns = $&bias_settle_ns"
echo "cascode_settle_ns = $&cascode_settle_ns"
echo "cascode_dip_mv = $&cascode_dip_mv"
.endc
.end
