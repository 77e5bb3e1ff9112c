* Low-threshold pfet current mismatch
.include models.spice
.option gmin=1e-15 abstol=1e-16
vs s 0 0.8
* 0.674 V gives 0.9 nA at ff and 85 C, from pfet_floor
vg g 0 0.674
vd d 0 0.4
xm d g s s sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42

.control
* Draw 40 mismatch samples at fixed seeds, from 1 because ngspice takes
* a seed of 0 as a request for a random one
let sample = 0
let current = vector(40)
while sample < 40
  let seed = sample + 1
  setseed $&seed
  reset
  op
  let current[sample] = i(vd)
  let sample = sample + 1
end

* Report the mean and the relative spread of one device
let mean_na = mean(current) * 1e9
let sigma_pct = sqrt(mean((current - mean(current))^2)) / mean(current) * 100
print mean_na
print sigma_pct
.endc
.end
