sg13_lv_nmos drain current at vgs = vds = 1.2 V
.lib cornerMOSlv.lib mos_tt
.temp 27

vgate gate 0 1.2
vdrain drain 0 1.2
xn drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
op
let id = -i(vdrain)
print id
.endc
.end
