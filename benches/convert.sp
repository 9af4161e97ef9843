column conversions at the dark, full-scale and eight DC inputs, power-gated
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_9bit.spice
.include build/stimulus/convert.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam tclk=10n

.control
set num_threads=1
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.az) v(xcol.lock)
* The step bound is 0.5 ns: against 0.1 ns it moved the comparators' falls by 0.13 ns at most
* (0.013 LSB on the fine ramp) and X1's locked level by 10 uV, with the same codes, in 1.7 times
* less time (two conversions of this deck at tt, 2026-12-23; design failure notes). The function
* and wake decks use the same bound.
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

.endc
.end
