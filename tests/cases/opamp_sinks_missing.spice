* output stage of the op-amp, enough for the M9 search
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
XM6_1 N1 P1 VSS VSS sg13_hv_nmos w=4u l=8u ng=1
XM6_2 N2 P2 VSS VSS sg13_hv_nmos w=4u l=8u ng=1
XM6C_1 OUTP VCN N1 VSS sg13_hv_nmos w=4u l=4u ng=1
XM6C_2 OUTN VCN N2 VSS sg13_hv_nmos w=4u l=4u ng=1
XM9_1 N1 CMG VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XM9_2 N2 CMGX VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMC9 CMG CP1 VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMC10 CMG CMG VSS VSS sg13_hv_nmos w=8u l=8u ng=1
.ends opamp
