* opamp extracted, devices renumbered, M9 in two fingers on one side
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
X0 n1 p1 vss vss sg13_hv_nmos w=4u l=8u
+ ad=1p as=1p
X1 vss cmg__2 n2 vss sg13_hv_nmos
+ w=2u l=8u
X2 cmg cmg vss vss sg13_hv_nmos w=8u l=8u
X3 outp vcn n1 vss sg13_hv_nmos w=4u l=4u
X4 n1__1 cmg vss vss sg13_hv_nmos w=1u l=8u
X5 vss cmg n1 vss sg13_hv_nmos w=1u l=8u
X6 cmg cp1 vdd vdd sg13_hv_pmos w=8u l=2u
C0 cmg vss 1.2f
C1 n1 vss 0.8f
.ends
