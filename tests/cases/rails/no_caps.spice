* rail N is wired to a device but carries no capacitor
.subckt no_caps P N X VSS
X1 N X VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C1 P X 0.4f
.ends no_caps
