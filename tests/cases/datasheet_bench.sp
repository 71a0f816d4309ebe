Test input of tests/test_datasheet.py
vsupply vdd 0 1.2
xinv1 in y_inv1 vdd 0 ixst_inv_1
xinv2 in y_inv2 vdd 0
+ ixst_inv_1
xbuf in y_buf vdd 0 ixst_buf_1
* xinv3 in y_inv3 vdd 0 ixst_inv_1
xnand in vdd y_nand vdd 0 ixst_nand2_1 m=1
.end
