column wake, conversions held 100 ns after PD release against settled ones
.include spice/column.spice
.include benches/column_bench.spice
.include benches/column_9bit.spice
.include build/stimulus/wake.spice
.param vddd=1.8
.csparam vhalf={vddd/2}
.csparam tclk=10n

* PD is high from the start. The comparators' first-stage outputs and both plates of the S1 and S2
* bootstrap capacitors start at 0 V, where power-up or a long PD leaves them; .ic holds them there
* for the operating point only. a2 and n2 are held on VBN through PD, so they are left to it.
.ic v(xcol.xcmp1.o1)=0 v(xcol.xcmp1.d1)=0 v(xcol.xcmp2.o1)=0 v(xcol.xcmp2.d1)=0
.ic v(xcol.xramp.t1)=0 v(xcol.xramp.g1)=0 v(xcol.xramp.bs1)=0
.ic v(xcol.xramp.t2)=0 v(xcol.xramp.g2)=0 v(xcol.xramp.bs2)=0

.control
set num_threads=1
save v(valid) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.az) v(xcol.lock)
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

.endc
.end
