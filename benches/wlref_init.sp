* wlref_init: bench fixture, not part of the macro (benches/gen_benches.py writes it from
* cells/rf_wlref.sp; do not edit by hand): rf_wlref's bias path at 50 times its fingers,
* enabled (ENB on VSS, EN on VDD), no capacitor: the settled GC within 1 ns.
.subckt wlref_init GC VDD VSS
XH S VSS VDD VDD sg13_lv_pmos w=15u l=0.13u ng=50
XGD GC GC S VDD sg13_lv_pmos w=15u l=0.65u ng=50
XGS GC VDD GM VSS sg13_lv_nmos w=15u l=0.13u ng=50
XGB GM VDD VSS VSS sg13_lv_nmos w=7.5u l=8u ng=50
.ends wlref_init
.model sw_init sw vt={0.5*vdd} vh={0.1*vdd} ron=10 roff=1e15
