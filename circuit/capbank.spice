* Orceq trimmed unit capacitor

.subckt capbank top en c0 c1 c2 c3 c4 vss cn=1p wen=10u
.param cfix={0.77*cn} step={cn*0.66/31}
.param sfix={sqrt(cfix/1.5e-3)}
.param s0={sqrt(step/1.5e-3)} s1={sqrt(2*step/1.5e-3)} s2={sqrt(4*step/1.5e-3)} s3={sqrt(8*step/1.5e-3)} s4={sqrt(16*step/1.5e-3)}
.param w0={max(0.15u, 2*wen*step/cn)} w1={max(0.15u, 4*wen*step/cn)} w2={max(0.15u, 8*wen*step/cn)} w3={max(0.15u, 16*wen*step/cn)} w4={max(0.15u, 32*wen*step/cn)}

* fixed part, 0.77 of nominal for the -30% RC end
xcf top bot cap_cmim w={sfix} l={sfix}

* binary segments, 31 steps reach 1.43 of nominal
xc0 top b0 cap_cmim w={s0} l={s0}
xc1 top b1 cap_cmim w={s1} l={s1}
xc2 top b2 cap_cmim w={s2} l={s2}
xc3 top b3 cap_cmim w={s3} l={s3}
xc4 top b4 cap_cmim w={s4} l={s4}

* segment switches, Ron*C twice the branch switch's at most
xm0 b0 c0 bot vss sg13_lv_nmos w={w0} l=0.13u as={w0*0.34u} ad={w0*0.34u} ps={2*w0+0.68u} pd={2*w0+0.68u}
xm1 b1 c1 bot vss sg13_lv_nmos w={w1} l=0.13u as={w1*0.34u} ad={w1*0.34u} ps={2*w1+0.68u} pd={2*w1+0.68u}
xm2 b2 c2 bot vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.34u} ad={w2*0.34u} ps={2*w2+0.68u} pd={2*w2+0.68u}
xm3 b3 c3 bot vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.34u} ad={w3*0.34u} ps={2*w3+0.68u} pd={2*w3+0.68u}
xm4 b4 c4 bot vss sg13_lv_nmos w={w4} l=0.13u as={w4*0.34u} ad={w4*0.34u} ps={2*w4+0.68u} pd={2*w4+0.68u}

* branch switch on the shared bottom plate
* Every segment returns through this one device, so a disabled branch floats whole.
xmen bot en vss vss sg13_lv_nmos w={wen} l=0.13u as={wen*0.34u} ad={wen*0.34u} ps={2*wen+0.68u} pd={2*wen+0.68u}

.ends capbank
