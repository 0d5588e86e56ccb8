* stand-in op-amp whose outputs sit at 2 mV - 0.1 (v(DA) - 1 V) - 1.2 (v(DB) - 0.5 V) above VCM. The stand-in kit devices XA (nmos, 100 uS) and XB (pmos, 50 uS) each drive 10 kohm, so a gate shift moves the output common mode by +0.1 (XA) and +0.6 (XB) times the shift
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
bp OUTP VCM V=2m-0.1*(v(DA,VSS)-1)-1.2*(v(DB,VSS)-0.5)+5e4*v(INP,INN)
bn OUTN VCM V=2m-0.1*(v(DA,VSS)-1)-1.2*(v(DB,VSS)-0.5)-5e4*v(INP,INN)
vra RA VSS 2
rda RA DA 10k
vga GA VSS 1
xa
+ DA GA VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='1' m='1' 
vsb SB VSS 3
vgb GB VSS 2
rdb DB VSS 10k
xb
+ DB GB SB SB 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='1' m='1' 
rbias IBIAS VSS 100k
bcmg CMG VSS V=1
rn1 VDD N1 20k
rn2 VDD N2 20k
M9_1 N1 CMG VSS VSS nmos_square W=2u L=1u
M9_2 N2 CMG VSS VSS nmos_square W=3u L=1u
.ends opamp

* stand-ins for the kit devices, linear transconductors whose drain current is gm v(g,s) (nmos) or gm v(s,g) (pmos)
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
g1 d s g s 100u
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
g1 s d s g 50u
.ends sg13_hv_pmos

.model nmos_square nmos level=1 vto=0.5 kp=100u
