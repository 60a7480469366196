.subckt booster vin vout vss
XM1 vout vin vss vss sg13_hv_nmos w=2u l=0.5u m=1
