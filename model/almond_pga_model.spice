* almond_pga_model: almond_pga at gain 16 with the fitted core and the gain block
* as its passive parts. The model bench sets r_u, r_sw, r_tap, c_u, c_sw and c_f
* as .params from block simulations of almond_gain at the corner, and defines
* almond_drive as the fitted model. The code lines are not modelled, so m2, m1,
* m0 and the inn pin go nowhere.

.subckt almond_pga_model vdd vss ibias inp inn out pd m2 m1 m0 vbot
xcore vdd vss ibias inp ninn out pd almond_drive

* current switch and ladder, unit 1 at the foot
rsw vbot foot {r_sw}
r1 foot t1 {r_u}
r2 t1 t2 {r_u}
r3 t2 t3 {r_u}
r4 t3 t4 {r_u}
r5 t4 t5 {r_u}
r6 t5 t6 {r_u}
r7 t6 t7 {r_u}
r8 t7 t8 {r_u}
r9 t8 t9 {r_u}
r10 t9 t10 {r_u}
r11 t10 t11 {r_u}
r12 t11 t12 {r_u}
r13 t12 t13 {r_u}
r14 t13 t14 {r_u}
r15 t14 t15 {r_u}
r16 t15 out {r_u}

* each unit's poly, half at either end
cv foot vss {c_u/2}
c1 t1 vss {c_u}
c2 t2 vss {c_u}
c3 t3 vss {c_u}
c4 t4 vss {c_u}
c5 t5 vss {c_u}
c6 t6 vss {c_u}
c7 t7 vss {c_u}
c8 t8 vss {c_u}
c9 t9 vss {c_u}
c10 t10 vss {c_u}
c11 t11 vss {c_u}
c12 t12 vss {c_u}
c13 t13 vss {c_u}
c14 t14 vss {c_u}
c15 t15 vss {c_u}
co out vss {c_u/2}

* The rest of the block's capacitance, mostly the current switch's gate, which
* hangs on vbot and so on the source that drives it.
csw foot vss {c_sw}

* gain-16 tap and XCF
rtap t1 ninn {r_tap}
cf out ninn {c_f}
.ends almond_pga_model
