.subckt booster vin vout vss
*.PININFO vin:B vout:B vss:B
*  M1 -  nonexist  IS MISSING !!!!
XR1 vin vout vss rhigh w=0.5e-6 l=10e-6 m=1 b=0
.ends
