* two-level cells for the mismatch tests
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ pull-up
Nn Y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cw Y VSS {0.15f*cscale*wire}
.ends inv

.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y VDD VSS inv
.ends pair
