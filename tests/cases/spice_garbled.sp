garbled deck
.lib cornerMOSlv.lib mos_tt
.temp 27
vdrain drain 0 1.2 1.3 dc(
xn drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
print -i(vdrain)
.endc
.end
