snoq_kamp lag of va against lp and bpa, loaded by the filter cell
.param vdd=3.3
.param vcm=1.4

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibn vdd nbias 2u
XBN nbias nbias 0 0 sg13_hv_nmos w=10u l=2u
Ibp pbias 0 2u
XBP pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0

Vlp lp vcm dc 0 ac 0
Vbpa bpa vcm dc 0 ac 0
XDUT vdd 0 lp bpa va vcm code0 code1 code2 code3 nbias pbias snoq_kamp
* the filter's gm3 inputs load va; its outputs are held
Vbp bp vcm dc 0
XLOAD vdd 0 va lp bp vcm vcm vdd nbias pbias snoq_filter

* The kit's OSDI devices get no gmin, and the sources of the units switched off float, so
* the operating point needs a shunt on every node; 1 TOhm does not move a figure.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
foreach code 0 5 10 15
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let v0 = b0*3.3
  let v1 = b1*3.3
  let v2 = b2*3.3
  let v3 = b3*3.3
  alter Vc0 dc = $&v0
  alter Vc1 dc = $&v1
  alter Vc2 dc = $&v2
  alter Vc3 dc = $&v3
  alter Vlp acmag = 1
  alter Vbpa acmag = 0
  ac lin 3 320k 697k
  let h = v(va)
  let k_eff = -real(h[2])
  let tau_lp_ns = imag(h[2])/(k_eff*2*pi*697k)*1e9
  set k_text = "$&k_eff"
  set tau_lp_text = "$&tau_lp_ns"
  alter Vlp acmag = 0
  alter Vbpa acmag = 1
  ac lin 3 320k 697k
  let hb = v(va)
  let b_eff = real(hb[2])
  let tau_bp_ns = -imag(hb[2])/(b_eff*2*pi*697k)*1e9
  echo "code $code: k $k_text, tau_lp_ns $tau_lp_text, b $&b_eff, tau_bp_ns $&tau_bp_ns"
  echo "tau_lp_ns = $tau_lp_text"
  echo "tau_bp_ns = $&tau_bp_ns"
end
.endc
.end
