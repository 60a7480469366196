* top
.SUBCKT hogtide vin vss vout en vref
x1 vin vss vout booster
.ends hogtide
  .subckt error_amp a b c
.ends
