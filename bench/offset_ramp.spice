* offset of sense_amp by a slow staircase of the differential input
xdut dl dlb sae so sob vdd 0 sense_amp
vvdd vdd 0 {vdd}
cso so 0 5f
csob sob 0 5f

* The input v(DL) - v(DLB) climbs from -100 mV in 1 mV steps, one a cycle,
* about a common mode of 50 mV, as in bench/offset.tcl. SAE is high for
* the 5 ns that bench/offset.tcl allows the outputs, and low for 2 ns, in
* the middle of which the input steps. With 0.25 ns low, the latch kept
* its first decision over the whole staircase.
.param period=7n enable=1n high_time=5n edge=50p common=0.05 start=-0.1 step=1m cycles=200
bdl dl 0 v = {common} + ({start} + floor(time / {period}) * {step}) / 2
bdlb dlb 0 v = {common} - ({start} + floor(time / {period}) * {step}) / 2
vsae sae 0 pulse(0 {vdd} {enable-edge/2} {edge} {edge} {high_time-edge} {period})
.csparam period={period} enable={enable} high_time={high_time} start={start} step={step} cycles={cycles}

* SO is read 50 ps before SAE falls in each cycle; the offset is the middle
* of the last step of the first decision and the first step of the other
.control
set num_threads=1
let stop = period * cycles
tran 10p $&stop 0 20p
linearize v(so)
let k = 0
let first = -1
let opening = -1
while k lt cycles
  let index = floor((k * period + enable + high_time - 50p) / 10p)
  let decision = v(so)[$&index] gt 0.81
  if k eq 0
    let opening = decision
  end
  if first lt 0
    if decision ne opening
      let first = k
    end
  end
  let k = k + 1
end
if first lt 0
  echo offset_ramp: the decision does not change over the staircase
else
  let ramp_offset_mv = (start + (first - 0.5) * step) * 1000
  let so_high_above = 1 - opening
  print ramp_offset_mv so_high_above
end
.endc
.end
