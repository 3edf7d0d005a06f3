dcop: quiescent point from a supply ramp, both ranges, range pin open, then iref absent
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* phases of 17 ns: high, low, pin open, then iref absent in high and low
* the reference comes before the supply, and leaves at 51 ns
vsup vsrc 0 pwl(0 0 1n 0 2n {vdd})
iiref 0 iref pwl(0 0 0.5n {iref_ua*1u} 51n {iref_ua*1u} 51.5n 0)
vrange rdrv 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 51n 0 51.05n {vdd} 68n {vdd} 68.05n 0)

* the range driver is switched off the pin from 34 to 51 ns
vopen open 0 pwl(0 1 34n 1 34.01n 0 51n 0 51.01n 1)
sopen rdrv rsrc open 0 pinswitch
.model pinswitch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* input terminated, no drive
vsp sp 0 0
vsn sn 0 0

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

.control
set num_threads=1
option method=gear reltol=1e-4
save v(iref) v(da_out_n) v(da_out_p) v(fd_out) v(vb_da) v(vb_fd) v(xcore.xbias.et) v(xcore.xbias.evb) v(xcore.xbias.ew) v(xcore.xbias.pc) v(xcore.xbias.pg) v(xcore.xbias.rt) v(xcore.xdbl.cn) v(xcore.xdrv.ce_n) v(xcore.xdrv.ce_p) v(xcore.xdrv.etf) v(xcore.xdrv.ets) v(xcore.xdrv.tail) i(vsup) l.xnet.xt2.lpa#branch l.xnet.xt2.lpb#branch l.xnet.xt3.lpa#branch
tran 2p 85n 0 10p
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
let idrv = l.xnet.xt2.lpb#branch - l.xnet.xt2.lpa#branch
let idbl = -l.xnet.xt3.lpa#branch
let isup = -i(vsup)
wrdata dcop.txt vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 vce12 vce13 vce14 idrv idbl isup
.endc
.end
