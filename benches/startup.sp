WILO start-up from the enable edge

* Written by benches/startup_plan.py, which is edited in place of this file.
* Code 255; EN rises at 1 ns. The run stops once the largest swing of a 2 ns
* chunk is within 2 % of the chunk before, after at least 3 chunks and at most 30.
* The platform's reference, a pmos mirror from its own supply, drives IBIAS. A charge of about a
* tenth of the tank's kT/C noise starts the oscillation, which the symmetric schematic would
* otherwise leave to the solver's rounding.
XOSC vdd 0 en ibias vdd vdd vdd vdd vdd vdd vdd vdd outp outn wilo_osc
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VEN en 0 pwl(0 0 1n 0 1.1n {vdd})
IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)
IREF rg 0 1.525m
XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en)
let chunk = 2e-9
let edge = 1e-9
let count = 1
let until = edge + chunk
let before = 0
stop when time > $&until
tran 6p 61n 0 6p
while count < 30
  let from = until - chunk
  let vd = v(outp) - v(outn)
  meas tran high max vd from=$&from to=$&until
  meas tran low min vd from=$&from to=$&until
  let swing = high
  if -low > high
    let swing = -low
  end
  if count >= 3 and abs(swing - before) <= 0.02*swing and swing > 0
    break
  end
  let before = swing
  let count = count + 1
  let until = until + chunk
  delete all
  stop when time > $&until
  resume
end
delete all
wrdata startup.txt v(outp) v(outn) v(en)
.endc

.end
