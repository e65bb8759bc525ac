* Orceq trimmed unit capacitor

.subckt capbank top en g0 g1 g2 g3 g4 vss cn=1p wen=10u
.param cfix={0.72*cn} step={cn*0.75/31}
.param sfix={sqrt(cfix/1.5e-3)}
.param s0={sqrt(step/1.5e-3)} s1={sqrt(2*step/1.5e-3)} s2={sqrt(4*step/1.5e-3)} s3={sqrt(8*step/1.5e-3)} s4={sqrt(16*step/1.5e-3)}
.param wf={max(0.15u, wen*cfix/cn)}
.param w0={max(0.15u, wen*step/cn)} w1={max(0.15u, 2*wen*step/cn)} w2={max(0.15u, 4*wen*step/cn)} w3={max(0.15u, 8*wen*step/cn)} w4={max(0.15u, 16*wen*step/cn)}

* fixed part, 0.72 of nominal for the +30% RC end
xcf top bf cap_cmim w={sfix} l={sfix}

* binary segments, 31 steps reach 1.47 of nominal for the -30% RC end
xc0 top b0 cap_cmim w={s0} l={s0}
xc1 top b1 cap_cmim w={s1} l={s1}
xc2 top b2 cap_cmim w={s2} l={s2}
xc3 top b3 cap_cmim w={s3} l={s3}
xc4 top b4 cap_cmim w={s4} l={s4}

* one switch under each capacitor, width in proportion to it
* No bottom plate is shared, so a disabled branch floats each plate on its own switch's
* drain alone, and every part keeps the Ron*C of the fixed part.
xmf bf en vss vss sg13_lv_nmos w={wf} l=0.13u as={wf*0.34u} ad={wf*0.34u} ps={2*wf+0.68u} pd={2*wf+0.68u}
xm0 b0 g0 vss vss sg13_lv_nmos w={w0} l=0.13u as={w0*0.34u} ad={w0*0.34u} ps={2*w0+0.68u} pd={2*w0+0.68u}
xm1 b1 g1 vss vss sg13_lv_nmos w={w1} l=0.13u as={w1*0.34u} ad={w1*0.34u} ps={2*w1+0.68u} pd={2*w1+0.68u}
xm2 b2 g2 vss vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.34u} ad={w2*0.34u} ps={2*w2+0.68u} pd={2*w2+0.68u}
xm3 b3 g3 vss vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.34u} ad={w3*0.34u} ps={2*w3+0.68u} pd={2*w3+0.68u}
xm4 b4 g4 vss vss sg13_lv_nmos w={w4} l=0.13u as={w4*0.34u} ad={w4*0.34u} ps={2*w4+0.68u} pd={2*w4+0.68u}

.ends capbank
