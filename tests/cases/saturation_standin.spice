* saturation stand-ins: kc_amp holding a core of one nmos and one pmos group, two devices each
.subckt kc_grp_n d1 d2 g s b
XD0 b b b b sg13_hv_nmos w=2u l=1u ng=1 m=1
XM1 d1 g s b sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 d2 g s b sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends kc_grp_n

.subckt kc_grp_p d1 d2 g s b
XD0 b b b b sg13_hv_pmos w=2u l=1u ng=1 m=1
XM1 d1 g s b sg13_hv_pmos w=2u l=1u ng=1 m=1
XM2 d2 g s b sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends kc_grp_p

.subckt kc_amp_core dn1 dn2 dp1 dp2 gn gp vdd vss
xngroup dn1 dn2 gn vss vss kc_grp_n
xpgroup dp1 dp2 gp vdd vdd kc_grp_p
.ends kc_amp_core

.subckt kc_amp dn1 dn2 dp1 dp2 gn gp vdd vss
xcore dn1 dn2 dp1 dp2 gn gp vdd vss kc_amp_core
.ends kc_amp
