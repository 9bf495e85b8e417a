* elkarb macro
* Launch driver, stages 1 to 12, the core and the output buffer.
* Wire loads are estimates for the schematic and are equal on both rails.

.subckt elkarb launch en cal c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ t0 t1 t2 t3 resp resp_n vdda vssa

* launch driver
xlaunch launch la lb lc vdda vssa cal elkarb_launch

* chain head
xs1 la lb c0 n1a n1b vdda vssa elkarb_stage
xs2 n1a n1b c1 n2a n2b vdda vssa elkarb_stage
xs3 n2a n2b c2 n3a n3b vdda vssa elkarb_stage
xs4 n3a n3b c3 n4a n4b vdda vssa elkarb_stage
xs5 n4a n4b c4 n5a n5b vdda vssa elkarb_stage
xs6 n5a n5b c5 n6a n6b vdda vssa elkarb_stage
xs7 n6a n6b c6 n7a n7b vdda vssa elkarb_stage
xs8 n7a n7b c7 n8a n8b vdda vssa elkarb_stage
xs9 n8a n8b c8 n9a n9b vdda vssa elkarb_stage
xs10 n9a n9b c9 n10a n10b vdda vssa elkarb_stage
xs11 n10a n10b c10 n11a n11b vdda vssa elkarb_stage
xs12 n11a n11b c11 xa13 xb13 vdda vssa elkarb_stage

* core and output buffer
xcore xa13 xb13 c12 c13 c14 c15 lc cal t0 t1 t2 t3 en q qb vdda vssa elkarb_core
xoutbuf q qb resp resp_n vdda vssa elkarb_outbuf

* wire loads between stages, about 15 um of Metal2
cwla la vssa 2f
cwlb lb vssa 2f
cwn1a n1a vssa 2f
cwn1b n1b vssa 2f
cwn2a n2a vssa 2f
cwn2b n2b vssa 2f
cwn3a n3a vssa 2f
cwn3b n3b vssa 2f
cwn4a n4a vssa 2f
cwn4b n4b vssa 2f
cwn5a n5a vssa 2f
cwn5b n5b vssa 2f
cwn6a n6a vssa 2f
cwn6b n6b vssa 2f
cwn7a n7a vssa 2f
cwn7b n7b vssa 2f
cwn8a n8a vssa 2f
cwn8b n8b vssa 2f
cwn9a n9a vssa 2f
cwn9b n9b vssa 2f
cwn10a n10a vssa 2f
cwn10b n10b vssa 2f
cwn11a n11a vssa 2f
cwn11b n11b vssa 2f
cwxa13 xa13 vssa 2f
cwxb13 xb13 vssa 2f

* calibration node runs the length of the chain to the calibration mux
cwlc lc vssa 30f

* control lines run the length of the chain
cwen en vssa 20f
cwcal cal vssa 20f

.ends elkarb
