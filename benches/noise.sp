cmp input-referred noise, comparing state
.include spice/cmp.spice
* KLU gives wrong .noise results, so the sparse solver is used
.options sparse

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BIAS UNITS
Ibp vbp 0 5u
XMbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibn vdda vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT THROUGH THE SAMPLING CAPACITOR
Vref vref_src 0 0.5
Rref vref_src vref 200
Vx vx 0 0.5 ac 1
Rx vx xin 200
XCs g xin sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* HELD LEVELS
* With S_p and the AZ switches open, G and the auto-zeroed stages' gates only hold charge. The inductors
* put them at their auto-zero levels for the operating point and are open at every analysis frequency.
Lpin vref g 1g
Lstore xcmp.n2 xcmp.a2 1g
Lstore3 xcmp.n3 xcmp.a3 1g

* CAPACITANCE PROBES
Ig 0 g dc 0 ac 0
Ia 0 xcmp.a2 dc 0 ac 0

* DEVICE UNDER TEST
Xcmp g vref 0 0 vbp vbn out vdda 0 cmp
XBout out 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* AMPLIFIER NOISE
* This figure is a .noise estimate, since ngspice's devices are silent in transient.
* The band starts at 100 kHz because the auto-zero removes slower noise, and ends past the second-stage roll-off.
noise v(xcmp.n2) vx dec 40 100k 1g
setplot noise2
set out_rms = "$&onoise_total"

* GAINS AND NODE CAPACITANCE AT 1 MHZ
* Results are carried between plots as shell variables.
save v(g) v(xcmp.a2) v(xcmp.n2)
ac lin 1 1meg 1meg
let gain = mag(v(xcmp.a2)/v(g))
set gain_a2 = "$&gain"
let gain = mag(v(xcmp.n2)/v(g))
set gain_n2 = "$&gain"
let gain = mag(v(g))
set share = "$&gain"

alter @vx[acmag]=0
alter @ig[acmag]=1
ac lin 1 1meg 1meg
let cap = 1/(2*pi*1e6*mag(v(g)))
set cap_g = "$&cap"

alter @ig[acmag]=0
alter @ia[acmag]=1
ac lin 1 1meg 1meg
let cap = 1/(2*pi*1e6*mag(v(xcmp.a2)))
set cap_a2 = "$&cap"

let amp_rms = $out_rms/$gain_n2

* SAMPLED NOISE
* S_p leaves kT/C of every capacitance on G, and the AZ switch leaves kT/C of the second-stage gate
* node, referred back through the first-stage gain.
let kt = 1.380649e-23*(@rref[temp]+273.15)
let pin_rms = sqrt(kt/$cap_g)
let store_rms = sqrt(kt/$cap_a2)/$gain_a2

* REFERRED TO G
let input_rms_uv = sqrt(amp_rms^2+pin_rms^2+store_rms^2)*1e6
let x_rms_uv = input_rms_uv/$share
let amp_uv = amp_rms*1e6
let pin_uv = pin_rms*1e6
let store_uv = store_rms*1e6
let cap_g_ff = $cap_g*1e15
let cap_a2_ff = $cap_a2*1e15
print input_rms_uv x_rms_uv amp_uv pin_uv store_uv
let gain_a2 = $gain_a2
let gain_n2 = $gain_n2
let share = $share
print gain_a2 gain_n2 share cap_g_ff cap_a2_ff
.endc
.end
