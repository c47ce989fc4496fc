Nansteer front end tool check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vddd=1.8
.include $ROOT/benches/frontend.sp

* SUPPLY
v_vddd vddd_source 0 {vddd}
r_vddd vddd_source vddd 0.5

* CLOCK
* Falling edges cross 50% at 1 ns and every 5 ns after, rising edges 2.5 ns later.
v_clock clock_source 0 pulse({vddd} 0 0.95n 100p 100p 2.4n 5n)
r_clock clock_source clkd 50

* STIMULUS
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim_src
.model stim_src d_source(input_file="$ROOT/tests/cases/frontend_codes.dsrc")

* POWER-DOWN
* held low: this deck checks the bridges and the register's timing
v_pd pd 0 0

* FRONT END
x_frontend clkd rst_n pd d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b3 b2 b1 b0 vddd 0 frontend

* LATCH INPUT LOAD
* 5 fF per bit stands in for the latch inputs, which this deck does not contain.
c_t14 t14 0 5f
c_t13 t13 0 5f
c_t12 t12 0 5f
c_t11 t11 0 5f
c_t10 t10 0 5f
c_t9 t9 0 5f
c_t8 t8 0 5f
c_t7 t7 0 5f
c_t6 t6 0 5f
c_t5 t5 0 5f
c_t4 t4 0 5f
c_t3 t3 0 5f
c_t2 t2 0 5f
c_t1 t1 0 5f
c_t0 t0 0 5f
c_b3 b3 0 5f
c_b2 b2 0 5f
c_b1 b1 0 5f
c_b0 b0 0 5f

* PARAMETER PROBES
* The control section reads reg_delay and reg_edge through these sources.
v_reg_delay probe_reg_delay 0 {reg_delay}
v_reg_edge probe_reg_edge 0 {reg_edge}

.tran 2p 44n 0 10p

.control
set num_threads=1
run
let errors = 0
let threshold = v(vddd_source)[0]/2
let reg_delay = v(probe_reg_delay)[0]
let reg_edge = v(probe_reg_edge)[0]

* DECODED OUTPUTS
let segments = v(t0) gt threshold
let bubbles = 0
let low = v(t0) lt threshold
foreach bit t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
  let segments = segments + (v($bit) gt threshold)
  let bubbles = bubbles + (v($bit) gt threshold)*low
  let low = v($bit) lt threshold
end
let code = 16*segments + 8*(v(b3) gt threshold) + 4*(v(b2) gt threshold) + 2*(v(b1) gt threshold) + (v(b0) gt threshold)

* CODES BEFORE AND AFTER EACH FALLING EDGE
* Reset is asserted at 0 ns and taken at the 1 ns edge, and asserted again at 32 ns between edges.
compose sample_times values 2.5e-9 5.7e-9 7.5e-9 10.7e-9 12.5e-9 15.7e-9 17.5e-9 20.7e-9 22.5e-9 25.7e-9 27.5e-9 30.7e-9 31.8e-9 32.8e-9 35.7e-9 37.5e-9 40.7e-9 42.5e-9
compose expected values 128 128 0 0 255 255 127 127 128 128 165 165 90 128 128 1 1 240
let i = 0
while i < length(expected)
  let at = sample_times[i]
  let want = expected[i]
  let got = -1
  let bubble = -1
  meas tran got find code at=$&at
  meas tran bubble find bubbles at=$&at
  echo code at $&at got $&got want $&want bubbles $&bubble
  if abs(got - want) > 0.5 | abs(bubble) > 0.5
    let errors = errors + 1
  end
  let i = i + 1
end

* BRIDGE DELAY AND EDGE
* The bridge output should cross 50% at reg_delay plus half of reg_edge, plus the 1 ps clock bridge delay.
let bridge_delay = -1
let bridge_edge = -1
meas tran bridge_delay trig v(clkd) val=$&threshold fall=1 td=10n targ v(x_frontend.l_b0) val=$&threshold rise=1 td=10n
let low = 0.1*v(vddd_source)[0]
let high = 0.9*v(vddd_source)[0]
meas tran bridge_edge trig v(x_frontend.l_b0) val=$&low rise=1 td=10n targ v(x_frontend.l_b0) val=$&high rise=1 td=10n
let delay_error = bridge_delay - 1e-12 - reg_delay - reg_edge/2
let edge_error = bridge_edge - 0.8*reg_edge
echo bridge delay $&bridge_delay off by $&delay_error, bridge edge $&bridge_edge off by $&edge_error
if bridge_delay < 0 | bridge_edge < 0 | abs(delay_error) > 10e-12 | abs(edge_error) > 10e-12
  let errors = errors + 1
end

* CLOCK TO OUTPUT
* Every bit rises at the 11 ns edge, t7 to t0 fall at 6 ns, t14 to t8 at 16 ns and b3 to b0 at 21 ns.
let rise_min = 1
let rise_max = -1
foreach bit t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
  let delay = -1
  meas tran delay trig v(clkd) val=$&threshold fall=1 td=10n targ v($bit) val=$&threshold rise=1 td=10n
  if delay < rise_min
    let rise_min = delay
  end
  if delay > rise_max
    let rise_max = delay
  end
end
let fall_min = 1
let fall_max = -1
foreach bit t7 t6 t5 t4 t3 t2 t1 t0
  let delay = -1
  meas tran delay trig v(clkd) val=$&threshold fall=1 td=5n targ v($bit) val=$&threshold fall=1 td=5n
  if delay < fall_min
    let fall_min = delay
  end
  if delay > fall_max
    let fall_max = delay
  end
end
foreach bit t14 t13 t12 t11 t10 t9 t8
  let delay = -1
  meas tran delay trig v(clkd) val=$&threshold fall=1 td=15n targ v($bit) val=$&threshold fall=1 td=15n
  if delay < fall_min
    let fall_min = delay
  end
  if delay > fall_max
    let fall_max = delay
  end
end
foreach bit b3 b2 b1 b0
  let delay = -1
  meas tran delay trig v(clkd) val=$&threshold fall=1 td=20n targ v($bit) val=$&threshold fall=1 td=20n
  if delay < fall_min
    let fall_min = delay
  end
  if delay > fall_max
    let fall_max = delay
  end
end
echo clock to output rise $&rise_min to $&rise_max, fall $&fall_min to $&fall_max
if rise_min < 0 | fall_min < 0 | rise_min < bridge_delay | fall_min < bridge_delay
  let errors = errors + 1
end

* RESET TO OUTPUT
let reset_rise = -1
let reset_fall = -1
meas tran reset_rise trig at=32n targ v(t7) val=$&threshold rise=1 td=32n
meas tran reset_fall trig at=32n targ v(b3) val=$&threshold fall=1 td=32n
echo reset to output rise $&reset_rise, fall $&reset_fall
if reset_rise < 0 | reset_fall < 0
  let errors = errors + 1
end

echo RESULTS
echo frontend_errors = $&errors
rusage time
.endc

.end
