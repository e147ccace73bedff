Eye scan of a 127-bit pattern

* The caller sets level, expected and first, the index of bit 0 in a 20 ps grid.
.control
* SCAN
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
