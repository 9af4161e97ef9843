column conversions in 12-bit mode, power-gated, with the lock step of each
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_12bit.spice
.include build/stimulus/agreement12.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam tclk=10n

.control
set num_threads=1
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(frac2) v(frac1) v(frac0) v(xcol.az) v(xcol.lock)
* The step bound is 0.5 ns, as in the convert deck, where its comment gives the comparison.
tran 0.5n $&t_end

* CODES
echo "# index code frac lock valid_clocks" > codes.txt
let n = 1
while n <= nconv
  meas tran t_hold when v(xcol.az)=$&vhalf fall=$&n
  meas tran t_valid when v(valid)=$&vhalf rise=$&n
  meas tran t_lock when v(xcol.lock)=$&vhalf rise=1 td=$&t_hold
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
  let frac = 0
  let bit = 0
  foreach node frac0 frac1 frac2
    meas tran level find v($node) at=$&t_read
    if level > vhalf
      let frac = frac + 2^bit
    end
    let bit = bit + 1
  end
  let lock = floor((t_lock - t_hold) / tclk / 2 + 0.5)
  let clocks = (t_valid - t_hold) / tclk
  echo "$&n $&code $&frac $&lock $&clocks" >> codes.txt
  let n = n + 1
end

.endc
.end
