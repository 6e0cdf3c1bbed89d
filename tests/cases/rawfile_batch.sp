* rawfile inverter of two ideal switches, batch raw output
vdd vdd 0 1.8
vin in 0 pwl(0 0 1n 0 1.1n 1.8 2n 1.8 2.1n 0) ac 1
sp vdd out vdd in swp
sn out 0 in 0 swn
cl out 0 5f
.model swp sw(vt=0.9 vh=0.05 ron=1k roff=1g)
.model swn sw(vt=0.9 vh=0.05 ron=1k roff=1g)
.option seed=1
.tran 1p 3n
.ac dec 5 1meg 1g
.end
