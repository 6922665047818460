.subckt bgr_bhv VDDH VSS EN VBG IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7
Bvbg VBG VSS V = 1.2
I0 VDDH IB0 50u
I1 VDDH IB1 50u
I2 VDDH IB2 50u
I3 VDDH IB3 50u
I4 VDDH IB4 50u
I5 VDDH IB5 50u
I6 VDDH IB6 45u
I7 VDDH IB7 45u
Iq VDDH VSS 0.3m
.ends bgr_bhv
