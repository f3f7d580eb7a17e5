* xfmr.sp  transformer model figures at 2.45 GHz

* ==============================================================================
* xfmr.sp  transformer model figures at 2.45 GHz
* ==============================================================================

.include netlist/xfmr.spice

.param bare = 1e-9

* ------------------------------------------------------------------------------
* Test circuits
* ------------------------------------------------------------------------------

* Each circuit is driven by its own 1 A source, and they share only ground.
* The bare copies (cscale near zero) give the windings alone, and the full
* copy minus the bare one gives the capacitance the primary presents.

* full model, primary driven, secondary open
xfull  a1 a2 ac  as1 as2 asc 0 xfmr
ifull  a2 a1 dc 0 ac 1
rfull1 a2  0 1g
rfull2 as2 0 1g

* windings alone, primary driven, secondary open
xpri   b1 b2 bc  bs1 bs2 bsc 0 xfmr cscale={bare}
ipri   b2 b1 dc 0 ac 1
rpri1  b2  0 1g
rpri2  bs2 0 1g

* windings alone, secondary driven, primary open
xsec   c1 c2 cc  cs1 cs2 csc 0 xfmr cscale={bare}
isec   cs2 cs1 dc 0 ac 1
rsec1  c2  0 1g
rsec2  cs2 0 1g

* windings alone, primary driven, secondary shorted
xshort d1 d2 dc  ds  ds  dsc 0 xfmr cscale={bare}
ishort d2 d1 dc 0 ac 1
rshort1 d2 0 1g
rshort2 ds 0 1g

* pair, I primary driven, all other windings open
xpair  e1 e2 ec es1 es2 esc f1 f2 fc fs1 fs2 fsc 0 xfmr_pair cscale={bare}
ipair  e2 e1 dc 0 ac 1
rpair1 e2  0 1g
rpair2 es2 0 1g
rpair3 f2  0 1g
rpair4 fs2 0 1g

* pair, Q primary driven, all other windings open
xpairq g1 g2 gc gs1 gs2 gsc h1 h2 hc hs1 hs2 hsc 0 xfmr_pair cscale={bare}
ipairq h2 h1 dc 0 ac 1
rpairq1 g2  0 1g
rpairq2 gs2 0 1g
rpairq3 h2  0 1g
rpairq4 hs2 0 1g

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
save a1 a2 b1 b2 bs1 bs2 c1 c2 cs1 cs2 d1 d2 e1 e2 f1 f2 h1 h2
ac lin 1 2.45g 2.45g

let omega       = 2*pi*real(frequency)
let zfull       = v(a1)-v(a2)
let zp          = v(b1)-v(b2)
let z21         = v(bs1)-v(bs2)
let zs          = v(cs1)-v(cs2)
let zshort      = v(d1)-v(d2)
let zii         = v(e1)-v(e2)
let zqi         = v(f1)-v(f2)
let zqq         = v(h1)-v(h2)

* Z21 gives the sign, so a wrong dot shows as a negative k
let kmag        = sqrt(real((zshort-zp)*zs)/(imag(zp)*imag(zs)))
let xfmr_k      = kmag*imag(z21)/abs(imag(z21))
let xfmr_qp     = imag(zp)/real(zp)
let xfmr_qs     = imag(zs)/real(zs)
let xfmr_lp_nh  = 1e9*imag(zp)/omega
let xfmr_cp_ff  = 1e15*imag(1/zfull-1/zp)/omega
let xfmr_kstray = imag(zqi)/sqrt(imag(zii)*imag(zqq))

print xfmr_qp xfmr_qs xfmr_k xfmr_lp_nh xfmr_cp_ff xfmr_kstray
.endc

.end
