column function, continuous mode, five inputs back to back
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_9bit.spice
.include build/stimulus/function.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam tclk=10n

.control
set num_threads=1
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.az) v(xcol.xramp.lockb)
* The step bound is 0.5 ns, as in the convert deck, where its comment gives the comparison.
tran 0.5n $&t_end

* CODES
echo "# index code valid_clocks" > codes.txt
let n = 1
while n <= nconv
  meas tran t_hold when v(xcol.az)=$&vhalf fall=$&n
  meas tran t_valid when v(valid)=$&vhalf rise=$&n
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
  let clocks = (t_valid - t_hold) / tclk
  echo "$&n $&code $&clocks" >> codes.txt
  let n = n + 1
end

* S1 OFF BEFORE THE NEXT STAIRCASE EDGE
* S1 is taken as off when rampnet's lock buffer switches (lockb through mid-rail), and LOCK is
* high through reset and PD, so each lock is found after its own hold. The lock in step k opens S1;
* the staircase moves at H + 2k + 0.5 clocks, or at H + 33 after a forced lock.
let margin = 1
let n = 1
while n <= nconv
  meas tran t_hold when v(xcol.az)=$&vhalf fall=$&n
  meas tran t_lock when v(xcol.xramp.lockb)=$&vhalf fall=1 td=$&t_hold
  let step = floor((t_lock - t_hold) / tclk / 2 + 0.5)
  let edge = t_hold + (2 * step + 0.5) * tclk
  if step >= 16
    let edge = t_hold + 33 * tclk
  end
  if edge - t_lock < margin
    let margin = edge - t_lock
  end
  let n = n + 1
end
let s1_margin_ns = margin * 1e9
print s1_margin_ns
.endc
.end
