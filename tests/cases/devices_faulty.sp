* deliberate rule breaks for the device checker's test
Nok y a 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nnojunction y a vdd vdd pmos_lvt l=20n nfin=2
Nlong m t 0 0 nmos_lvt l=21n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nhalf y b 0 0 nmos_lvt l=20n nfin=4 asej=918a adej=918a psej=122n pdej=122n
Nsource y b 0 0 nmos_lvt l=20n nfin=4 adej=1836a psej=244n pdej=244n
