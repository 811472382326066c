* ISFET bench model with its pin loads; the ph pin reads 1 V as 1 pH
.subckt isfet_site D G S PH VSS
.model isfet_bench isfet
Nsensor D G S VSS PH isfet_bench
Cpin_d D VSS 2p
Cpin_g G VSS 2p
Cpin_s S VSS 2p
.ends isfet_site
