column waveform, one power-gated conversion at x = 289.3 for the datasheet
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_9bit.spice
.include build/stimulus/waveform.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam tclk=10n

.control
set num_threads=1
save v(vin) v(rampc) v(xcol.x1) v(xcol.x2) v(xcol.cmp1) v(xcol.cmp2) v(xcol.lock) v(xcol.az) v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* Output is kept on a 0.25 ns grid from 15 clocks before the hold, so the file stays small.
* The fourth argument keeps the internal step at 0.1 ns, as in the other column benches.
option interp
let t_from = hold1 - 15 * tclk
tran 0.25n $&t_end $&t_from 0.1n

* CODE
meas tran t_hold when v(xcol.az)=$&vhalf fall=1
meas tran t_valid when v(valid)=$&vhalf rise=1
let t_read = t_valid + 5n
let code = 0
let bit = 0
foreach node code0 code1 code2 code3 code4 code5 code6 code7 code8
  meas tran level find v($node) at=$&t_read
  if level > vhalf
    let code = code + 2^bit
  end
  let bit = bit + 1
end
let valid_clocks = (t_valid - t_hold) / tclk
let hold_ns = t_hold * 1e9
print code valid_clocks hold_ns

* WAVEFORM FILE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waveform.txt v(vin) v(rampc) v(xcol.x1) v(xcol.x2) v(xcol.cmp1) v(xcol.cmp2) v(xcol.lock) v(xcol.az)
.endc
.end
