drive: Vce and Vcb of every HBT under 0 dBm drive, high range from power-up, then low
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
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

* the figure is a cycle-averaged Vce, so a 0.8 ps step serves (2.9 mV above 0.5 ps at tt)
.control
set num_threads=1
option method=gear reltol=5e-4
save v(da_in_p) v(fd_in_p) v(xcore.cas_da) v(xcore.cas_fd) v(xcore.nt) v(iref) v(da_out_n) v(da_out_p) v(fd_out) v(vb_da) v(vb_fd) v(xcore.xbias.et) v(xcore.xbias.evb) v(xcore.xbias.ew) v(xcore.xbias.pc) v(xcore.xbias.pg) v(xcore.xbias.rt) v(xcore.xdbl.cn) v(xcore.xdrv.ce_n) v(xcore.xdrv.ce_p) v(xcore.xdrv.etf) v(xcore.xdrv.ets) v(xcore.xdrv.tail)
tran 0.5p 23.4n 0 0.8p
let vce1 = v(xcore.xdrv.ce_p)-v(xcore.xdrv.tail)
let vce2 = v(xcore.xdrv.ce_n)-v(xcore.xdrv.tail)
let vce3 = v(da_out_p)-v(xcore.xdrv.ce_p)
let vce4 = v(da_out_n)-v(xcore.xdrv.ce_n)
let vce5 = v(xcore.xdrv.tail)-v(xcore.xdrv.etf)
let vce6 = v(xcore.xdrv.tail)-v(xcore.xdrv.ets)
let vce7 = v(xcore.xdbl.cn)
let vce8 = v(fd_out)-v(xcore.xdbl.cn)
let vce9 = v(iref)
let vce10 = v(xcore.xbias.pc)-v(xcore.xbias.ew)
let vce11 = v(xcore.xbias.pg)-v(xcore.xbias.pc)
let vce12 = v(xcore.xbias.rt)-v(xcore.xbias.et)
let vce13 = v(vb_da)-v(xcore.xbias.evb)
let vce14 = v(vb_fd)
let vcb1 = v(xcore.xdrv.ce_p)-v(da_in_p)
let vcb2 = v(da_out_p)-v(xcore.cas_da)
let vcb3 = v(xcore.xdrv.tail)-v(xcore.nt)
let vcb4 = v(xcore.xdbl.cn)-v(fd_in_p)
let vcb5 = v(fd_out)-v(xcore.cas_fd)
let vcb6 = v(xcore.xbias.pc)-v(iref)
let vcb7 = v(xcore.xbias.pg)-v(vb_da)
wrdata drive.txt vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 vce12 vce13 vce14 vcb1 vcb2 vcb3 vcb4 vcb5 vcb6 vcb7
.endc
.end
