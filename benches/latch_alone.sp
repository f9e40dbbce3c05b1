StrongARM trim latch alone: input charge, and trip point at a fixed 1.0 V common mode

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock held low, held high, then strobed every 20 ns during the ramp
vhold clk_src clk_train pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
vtrain clk_train 0 pulse(0 {vdd} 310n 100p 100p 9.9n 20n)
xbuf1 clk_src vss vss vdd vdd clk_mid sky130_fd_sc_hd__inv_1
xbuf2 clk_mid vss vss vdd vdd clk sky130_fd_sc_hd__inv_1

* inputs at 1.0 V common mode through 1 kOhm
* inp drops 10 mV at rest (40 ns) and comes back while clk is held high (150 ns),
* so the held decision is a clear one. The ramp then runs from -10 mV to +10 mV
* differential over 4 us, 0.1 mV a strobe.
vinp inp_src 0 pwl(0 0.995 40n 0.995 40.1n 0.985 150n 0.985 150.1n 0.995 300n 0.995 4300n 1.005)
vinn inn_src 0 pwl(0 1.005 300n 1.005 4300n 0.995)
rinp inp_src inp_pin 1k
rinn inn_src inn 1k
vsense inp_pin inp 0

xdut inp inn clk cmp vdd vss sa_latch

* trim logic input and wire
ccmp cmp 0 5f

.control
set num_threads=1
let q_rest = 0
let q_eval = 0
let t_trip = -1
save v(cmp) v(inp_src) v(inn_src) i(vsense)
tran 200p 4300n

* input charge over the 10 mV steps
meas tran q_rest integ i(vsense) from=39n to=90n
meas tran q_eval integ i(vsense) from=149n to=195n
if q_rest < 0
  let cin_rest_ff = -q_rest/10m*1e15
  print cin_rest_ff
end
if q_eval > 0
  let cin_ff = q_eval/10m*1e15
  print cin_ff
end

* trip point
meas tran t_trip when v(cmp)=0.9 rise=1 from=320n
if t_trip > 0
  let v_diff = v(inp_src) - v(inn_src)
  meas tran v_trip find v_diff at=$&t_trip
  let offset_mv = v_trip*1e3
  print offset_mv
end
.endc
.end
