bias: peaking gate bias and sink headroom against code
.include spice/kowhai_core.spice
.include spice/kowhai_pa.spice

xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 kowhai_pa
rsource 0 rf_in 50
rload rf_out 0 50
vmain vdd_m 0 {vdd}
vpeak1 vdd_p1 0 {vdd}
vpeak2 vdd_p2 0 {vdd}
vbias vdd 0 {vdd}

* code bits through 1 kohm, the same code on both DACs
.param code3=0 code2=0 code1=0 code0=0
vbit3 bit3 0 {vdig*code3}
vbit2 bit2 0 {vdig*code2}
vbit1 bit1 0 {vdig*code1}
vbit0 bit0 0 {vdig*code0}
rb13 bit3 b13 1k
rb12 bit2 b12 1k
rb11 bit1 b11 1k
rb10 bit0 b10 1k
rb23 bit3 b23 1k
rb22 bit2 b22 1k
rb21 bit1 b21 1k
rb20 bit0 b20 1k

.control
set num_threads=1

* settle each code in a transient and read the end
foreach code 0 8 15
  alterparam code3=0
  alterparam code2=0
  alterparam code1=0
  alterparam code0=0
  if $code = 8
    alterparam code3=1
  end
  if $code = 15
    alterparam code3=1
    alterparam code2=1
    alterparam code1=1
    alterparam code0=1
  end
  reset
  save xpa.xcore.gbias_p1 xpa.xcore.gbias_p2 xpa.xcore.vrep_p1 xpa.xcore.vrep_p2 xpa.xcore.vrep_m
  tran 1n 300n 0 5n
  let gate1 = v(xpa.xcore.gbias_p1)[length(time)-1]
  let gate2 = v(xpa.xcore.gbias_p2)[length(time)-1]
  echo "gbias_p1_code{$code}_v = $&gate1"
  echo "gbias_p2_code{$code}_v = $&gate2"
  if $code = 0
    let rep1 = v(xpa.xcore.vrep_p1)[length(time)-1]
    let rep2 = v(xpa.xcore.vrep_p2)[length(time)-1]
    let repm = v(xpa.xcore.vrep_m)[length(time)-1]
    echo "vrep_p1_v = $&rep1"
    echo "vrep_p2_v = $&rep2"
    echo "vrep_m_v = $&repm"
  end
  destroy all
end
.endc
.end
