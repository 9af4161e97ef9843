column supply, active power over a continuous cycle and current after 1 us of PD
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_9bit.spice
.include build/stimulus/supply.spice
.param vddd=1.8
.csparam tclk=10n
.csparam vdda_volts={vdd}

.control
set num_threads=1
* Source currents are read, and the trapezoidal method lets them drift by 2% over 1 us here.
option method=gear
save i(vdda)
tran 0.1n $&t_end
let pd_from = t_end - 300n
meas tran i_active avg i(vdda) from=$&hold2 to=$&hold3
meas tran i_pd avg i(vdda) from=$&pd_from to=$&t_end
let active_power_uw = -i_active * vdda_volts * 1e6
let pd_current_ua = -i_pd * 1e6
print active_power_uw pd_current_ua
.endc
.end
