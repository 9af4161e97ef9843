column phase buffers, eight phases of CLK through 200 ohm, skew and edges
.include spice/column.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam vlow={0.1*vddd}
.csparam vhigh={0.9*vddd}

* SUPPLY
* The buffers sit on VDDD, which every corner sets equal to its supply
vddd vddd 0 {vdd}

* CLK AND PHASES
* PHk is CLK delayed by k eighths of a clock, each through 200 ohm with 200 ps edges.
vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 4.8n 10n)
vph0 ph0_src 0 pulse(0 {vddd} 0 200p 200p 4.8n 10n)
vph1 ph1_src 0 pulse(0 {vddd} 1.25n 200p 200p 4.8n 10n)
vph2 ph2_src 0 pulse(0 {vddd} 2.5n 200p 200p 4.8n 10n)
vph3 ph3_src 0 pulse(0 {vddd} 3.75n 200p 200p 4.8n 10n)
vph4 ph4_src 0 pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
vph5 ph5_src 0 pulse(0 {vddd} 6.25n 200p 200p 4.8n 10n)
vph6 ph6_src 0 pulse(0 {vddd} 7.5n 200p 200p 4.8n 10n)
vph7 ph7_src 0 pulse(0 {vddd} 8.75n 200p 200p 4.8n 10n)
rclk clk_src clk 200
rph0 ph0_src ph0 200
rph1 ph1_src ph1 200
rph2 ph2_src ph2 200
rph3 ph3_src ph3 200
rph4 ph4_src ph4 200
rph5 ph5_src ph5 200
rph6 ph6_src ph6 200
rph7 ph7_src ph7 200

* BUFFERS
xphases ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 vddd 0 column_phases
* CLK's buffer in the column, for the lead of the digital phases of the 12-bit benches
xbclk clk 0 0 vddd vddd clk_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_b) v(xphases.b0) v(xphases.b1) v(xphases.b2) v(xphases.b3) v(xphases.b4) v(xphases.b5) v(xphases.b6) v(xphases.b7)
tran 5p 40n

* EDGES AFTER 20 NS
* Each edge is taken against its source's mid-swing time. A delay outside 0 to 1 ns is a measure
* that failed and kept an earlier value, and then no figure is printed.
let first = 0
let last = 0
let rise_time = 0
let fall_time = 0
let found = 1
foreach k 0 1 2 3 4 5 6 7
  let rise_at = 20.1e-9 + $k * 1.25e-9
  let fall_at = rise_at + 5e-9
  meas tran t_up when v(xphases.b$k)=$&vhalf rise=1 td=20n
  meas tran t_down when v(xphases.b$k)=$&vhalf fall=1 td=$&t_up
  meas tran t_slope_up trig v(xphases.b$k) val=$&vlow rise=1 td=20n targ v(xphases.b$k) val=$&vhigh rise=1 td=20n
  meas tran t_slope_down trig v(xphases.b$k) val=$&vhigh fall=1 td=$&t_up targ v(xphases.b$k) val=$&vlow fall=1 td=$&t_up
  let up = t_up - rise_at
  let down = t_down - fall_at
  if up <= 0 or up >= 1e-9 or down <= 0 or down >= 1e-9
    let found = 0
  end
  if $k = 0
    let first = up
    let last = up
  end
  foreach delay up down
    if $delay < first
      let first = $delay
    end
    if $delay > last
      let last = $delay
    end
  end
  if t_slope_up > rise_time
    let rise_time = t_slope_up
  end
  if t_slope_down > fall_time
    let fall_time = t_slope_down
  end
end

meas tran t_clk_up when v(clk_b)=$&vhalf rise=1 td=20n
meas tran t_clk_down when v(clk_b)=$&vhalf fall=1 td=$&t_clk_up
let clk_delay_ps = ((t_clk_up - 20.1e-9) + (t_clk_down - 25.1e-9)) / 2 * 1e12

if found = 1
  let phase_skew_ps = (last - first) * 1e12
  let phase_rise_ps = rise_time * 1e12
  let phase_fall_ps = fall_time * 1e12
  print phase_skew_ps phase_rise_ps phase_fall_ps clk_delay_ps
else
  echo "phases: an edge of a buffered phase was not found after 20 ns"
end
.endc
.end
