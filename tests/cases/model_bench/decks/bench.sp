* Case bench
.include level.spice
.include leaf.spice
.param y_rise=40p
Vdd VDD 0 1.2
Vin IN 0 PULSE(0 1.2 0 {y_rise} {y_rise} 1n 2n)
Xdut IN OUT VDD 0 level
.save v(out)
.tran 10p 4n
.end
