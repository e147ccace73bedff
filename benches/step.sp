Fienrx step response

.include ../circuits/fienrx.sp
.include detector.sp
.include la_input.sp
.include reference.sp
.include awake_chain.sp

.param iph=0

vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction pwl(0 {iph} 10n {iph} 10.05n {iph+10u})
Xchain junction out ref vdd vref vdd awake_chain

* Steps are held to 10 ps; the overshoot stays within 3% of its value with 5 ps steps.
.option klu
.control
save out
tran 5p 30n 0 10p
wrdata step.txt v(out)
meas tran before avg v(out) from=8n to=10n
meas tran after avg v(out) from=26n to=30n
meas tran low min v(out) from=10n to=30n
meas tran high max v(out) from=10n to=30n
let swing = after - before
if swing < 0
  let overshoot_pct = (after - low)/(before - after)*100
else
  let overshoot_pct = (high - after)/(after - before)*100
end
let step_mv = swing*1e3
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
