* elkarb core
* Stages 13 to 16, calibration mux, skew trim and arbiter: the part that is drawn.
* Its wires come from the extracted layout, so the schematic holds no wire loads.

.subckt elkarb_core xa13 xb13 c12 c13 c14 c15 lc cal t0 t1 t2 t3 en q qb vdda vssa

* chain tail
xs13 xa13 xb13 c12 n13a n13b vdda vssa elkarb_stage
xs14 n13a n13b c13 n14a n14b vdda vssa elkarb_stage
xs15 n14a n14b c14 n15a n15b vdda vssa elkarb_stage
xs16 n15a n15b c15 xa xb vdda vssa elkarb_stage

* calibration mux, trim and decision
xcalmux xa xb lc cal ra rb vdda vssa elkarb_calmux
xtrim ra rb t0 t1 t2 t3 vdda vssa elkarb_trim
xarbiter ra rb en q qb vdda vssa elkarb_arbiter

.ends elkarb_core
