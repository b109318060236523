spectrum: largest non-harmonic line at the rated drive, code 8
.include benches/amplifier.inc
.include benches/rated.inc
.param amplitude='sqrt(8*50*1e-3*pwr(10, prated_dbm/10))'

* source and load
vsource source 0 sin(0 {amplitude} 2.4e9)
rsource source rf_in 50
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out)
* 96 whole cycles in 8192 points after 20 ns of settling, so every harmonic falls on a bin
* and the FFT needs no padding
tran 4.8828125p 59.9951171875n 20n 4.8828125p
linearize v(rf_out)
set specwindow=none
fft v(rf_out)
let bins = length(frequency)
let power = db(mag(v(rf_out)))
let fundamental = power[96]
let bin = frequency[96]
echo "fundamental_bin_hz = $&bin"
let spur = -400
let index = 1
while index < bins
  if frequency[index] > 12.5e9
    break
  end
  if index % 96 <> 0
    if power[index] > spur
      let spur = power[index]
    end
  end
  let index = index + 1
end
let spur_dbc = spur - fundamental
echo "spur_dbc = $&spur_dbc"
.endc
.end
