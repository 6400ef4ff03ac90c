* follower_current    lv NMOS follower current per um at tt
* Gate and drain at 1.2 V, bulk at 0 V, source (the wire) swept. Run with the
* kit's .spiceinit beside the deck and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
Vd d 0 1.2
Vg g 0 1.2
Vs s 0 0.45
XN d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
dc Vs 0.3 1.0 0.05
print i(vs)
.endc
.end
