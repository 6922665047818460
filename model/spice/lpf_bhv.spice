.subckt lpf_bhv VREG VSS IP II VP VI VC BYP_H PRE_H r_p=5k c_p=0.3p c_i=100p r_z=21k c_2=5p
.model hsw sw(vt=1.25 vh=0.05 ron=50 roff=1e12)
Ebias bias VSS VREG VSS 0.5
RP IP bias {r_p}
CP VP VREG {c_p}
Rvp IP VP 1
CI VC VREG {c_i}
Rii II VC 1
RZ VC VI {r_z}
C2 VI VREG {c_2}
Sbyp VC VI BYP_H VSS hsw
Spc VC bias PRE_H VSS hsw
Spi VI bias PRE_H VSS hsw
.ends lpf_bhv
