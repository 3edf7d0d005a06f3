drive: Vce of every HBT under 0 dBm drive, high range from power-up, then low
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* supply and reference together, range high, low from 13.2 ns
* windows open 10 ns after the supply ramp and 8 ns after the range switch, where Vce
* is within 1 mV of its value 4 ns later
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 13.2n {vdd} 13.25n 0)

* 30 GHz at 0 dBm available from 100 ohm differential
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

* the figure is a cycle-averaged Vce, so a 0.8 ps step serves (2.9 mV above 0.5 ps at tt)
.control
set num_threads=1
option method=gear reltol=5e-4
save v(iref) v(xdut.da_out_n) v(xdut.da_out_p) v(xdut.fd_out) v(xdut.vb_da) v(xdut.vb_fd) v(xdut.xcore.xbias.et) v(xdut.xcore.xbias.evb) v(xdut.xcore.xbias.ew) v(xdut.xcore.xbias.pc) v(xdut.xcore.xbias.pg) v(xdut.xcore.xbias.rt) v(xdut.xcore.xdbl.cn) v(xdut.xcore.xdrv.ce_n) v(xdut.xcore.xdrv.ce_p) v(xdut.xcore.xdrv.etf) v(xdut.xcore.xdrv.ets) v(xdut.xcore.xdrv.tail)
tran 0.5p 23.4n 0 0.8p
let vce1 = v(xdut.xcore.xdrv.ce_p)-v(xdut.xcore.xdrv.tail)
let vce2 = v(xdut.xcore.xdrv.ce_n)-v(xdut.xcore.xdrv.tail)
let vce3 = v(xdut.da_out_p)-v(xdut.xcore.xdrv.ce_p)
let vce4 = v(xdut.da_out_n)-v(xdut.xcore.xdrv.ce_n)
let vce5 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.etf)
let vce6 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.ets)
let vce7 = v(xdut.xcore.xdbl.cn)
let vce8 = v(xdut.fd_out)-v(xdut.xcore.xdbl.cn)
let vce9 = v(iref)
let vce10 = v(xdut.xcore.xbias.pc)-v(xdut.xcore.xbias.ew)
let vce11 = v(xdut.xcore.xbias.pg)-v(xdut.xcore.xbias.pc)
let vce12 = v(xdut.xcore.xbias.rt)-v(xdut.xcore.xbias.et)
let vce13 = v(xdut.vb_da)-v(xdut.xcore.xbias.evb)
let vce14 = v(xdut.vb_fd)
wrdata drive.txt vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 vce12 vce13 vce14
.endc
.end
