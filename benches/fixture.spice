* testbench fixture: package, reference, range driver, source and load

.param iref_ua=100 iref_shunt=100k

.subckt fixture vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n
* supply through the package
lsup vsrc vpk 1n
rsup vpk vcc 0.5

* reference source impedance
riref iref 0 {iref_shunt}

* range pin driver
rrange rsrc range 1k

* 100 ohm differential source and load
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50
.ends fixture
