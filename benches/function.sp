Fienrx wake-up and 1 Gb/s PRBS7 pattern

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include prbs7.sp

.param cj=400f
.param cancel_mode=0

* SUPPLY AND PACKAGE
Vsupply supply 0 {vdd}
Rpackage supply bond 1
* The on-chip decoupling is the macro's own.
Lpackage bond vdd 1n

* REFERENCE SOURCE
* The diode's supply copies vdd on the chip's side of the package, as its output device sees it. A
* controlled source keeps the diode's 20 uA out of the package.
Evref vref 0 vdd 0 1
Xreference iref vdd vref reference

* CLOCK AND POWER-DOWN
Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Vcancel cancel_source 0 {cancel_mode*vdd}
Xcancel_buffer cancel_source 0 0 vdd vdd cancel sky130_fd_sc_hd__buf_2

Xdetector in junction vdd detector
Xdut in out ref iref clk pd cancel ready rssi vdd 0 fienrx
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input

* A one (40 uA) pulls out below ref, so the level is ref - out. Bit k starts at 300 + k ns. Every phase from
* its input edge to 2 UI later is tried in 20 ps steps, so that a slower chain still finds its eye, and bits
* are judged at the phase of widest opening. A bit counts when it lies a quarter of the half-swing, and at
* least 2 mV, on its side of the pattern mean. The floor makes a dead or stuck output fail every bit. Below a
* mean swing of 16 mV the floor sets the margin, and no eye is printed. Steps are held to 50 ps, not the
* 20 ps of the grid, which moves the eye by less than 0.1 point.
.option klu
.control
save out ref pattern ready
tran 20p 430n 0 50p
meas tran ready_at when v(ready)=0.9 rise=1
linearize out ref pattern
wrdata function.txt v(out) v(ref)
let level = v(ref) - v(out)
let expected = v(pattern)

* SCAN
* linearize leaves a sample every 20 ps, so bit 0 starts at index 15000 and a bit spans 50.
let first = 15000
let per_bit = 50
let phases = 100
let ones = 0
let zeros = 0
let sum_ones = vector(phases)*0
let sum_zeros = vector(phases)*0
let low_ones = vector(phases)*0 + 10
let high_zeros = vector(phases)*0 - 10
let bit = 0
while bit < 127
  let start = first + bit*per_bit
  let samples = level[start, start + phases - 1]
  if expected[start + per_bit/2] gt 0.5
    let ones = ones + 1
    let sum_ones = sum_ones + samples
    let low_ones = (low_ones + samples - abs(low_ones - samples))/2
  else
    let zeros = zeros + 1
    let sum_zeros = sum_zeros + samples
    let high_zeros = (high_zeros + samples + abs(high_zeros - samples))/2
  end
  let bit = bit + 1
end
if ones eq 0 or zeros eq 0
  echo "error: the pattern holds $&ones ones and $&zeros zeros"
end

* EYE CENTRE
let opening = low_ones - high_zeros
let centre = 0
let phase = 1
while phase < phases
  if opening[phase] gt opening[centre]
    let centre = phase
  end
  let phase = phase + 1
end
let mean_level = (sum_ones[centre] + sum_zeros[centre])/(ones + zeros)
let swing = sum_ones[centre]/ones - sum_zeros[centre]/zeros
let margin = swing/8
if margin lt 2m
  let margin = 2m
end

* DECISION
let bit_errors = 0
let bit = 0
while bit < 127
  let start = first + bit*per_bit
  let distance = (level[start + centre] - mean_level)*(2*(expected[start + per_bit/2] gt 0.5) - 1)
  if distance lt margin
    let bit_errors = bit_errors + 1
  end
  let bit = bit + 1
end

let eye_phase_ps = centre*20
let swing_mv = swing*1e3
echo "eye_phase_ps = $&eye_phase_ps"
echo "swing_mv = $&swing_mv"
echo "bit_errors = $&bit_errors"
if swing ge 16m
  let eye_pct = 100*opening[centre]/swing
  echo "eye_pct = $&eye_pct"
else
  echo "no eye: the mean swing is $&swing_mv mV, under 16 mV"
end
.endc
.end
