"""Re-run of two steps of the ST logic family thesis on SG13G2 (`make thesis`).

Step 1 (the thesis, section 3.3): an 11-stage ring of ixst_inv_1 against L at equal W/L,
at 1.2 V and at the lowest full-swing supply, beside a ring of the kit's sg13g2_inv_1.
Step 2 (section 3.4): the ratios I1/I0 and I2/I0 against gain, hysteresis, delay and energy,
with each feedback device held off in turn at the slow corner. The choice of L and ratios
goes to doc/thesis_rerun.md; the lead applies it to sizing/ixlib.csv.
"""
