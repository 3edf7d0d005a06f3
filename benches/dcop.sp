dcop: quiescent point from a supply ramp, both ranges, then iref absent and range open
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* reference before the supply, range high, low from 17 ns
vsup vsrc 0 pwl(0 0 1n 0 2n {vdd})
iiref 0 iref pwl(0 0 0.5n 100u)
vrange rsrc 0 pwl(0 {vdd} 17n {vdd} 17.05n 0)

* input terminated, no drive
vsp sp 0 0
vsn sn 0 0

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

.control
set num_threads=1
option method=gear reltol=1e-4
save v(iref) v(xdut.da_out_n) v(xdut.da_out_p) v(xdut.fd_out) v(xdut.vb_da) v(xdut.vb_fd) v(xdut.xcore.xbias.er) v(xdut.xcore.xbias.evb) v(xdut.xcore.xdbl.cn) v(xdut.xcore.xdrv.ce_n) v(xdut.xcore.xdrv.ce_p) v(xdut.xcore.xdrv.etf) v(xdut.xcore.xdrv.ets) v(xdut.xcore.xdrv.tail) i(vsup) l.xdut.xnet.xt2.lpa#branch l.xdut.xnet.xt2.lpb#branch l.xdut.xnet.xt3.lpa#branch
tran 2p 34n 0 10p
let vce1 = v(xdut.xcore.xdrv.ce_p)-v(xdut.xcore.xdrv.tail)
let vce2 = v(xdut.xcore.xdrv.ce_n)-v(xdut.xcore.xdrv.tail)
let vce3 = v(xdut.da_out_p)-v(xdut.xcore.xdrv.ce_p)
let vce4 = v(xdut.da_out_n)-v(xdut.xcore.xdrv.ce_n)
let vce5 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.etf)
let vce6 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.ets)
let vce7 = v(xdut.xcore.xdbl.cn)
let vce8 = v(xdut.fd_out)-v(xdut.xcore.xdbl.cn)
let vce9 = v(iref)-v(xdut.xcore.xbias.er)
let vce10 = v(xdut.vb_da)-v(xdut.xcore.xbias.evb)
let vce11 = v(xdut.vb_fd)
let idrv = l.xdut.xnet.xt2.lpb#branch - l.xdut.xnet.xt2.lpa#branch
let idbl = -l.xdut.xnet.xt3.lpa#branch
let isup = -i(vsup)
wrdata dcop_ref.txt vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 idrv idbl isup

* iref absent
alter iiref pwl = [ 0 0 1 0 ]
tran 2p 34n 0 10p
let vce1 = v(xdut.xcore.xdrv.ce_p)-v(xdut.xcore.xdrv.tail)
let vce2 = v(xdut.xcore.xdrv.ce_n)-v(xdut.xcore.xdrv.tail)
let vce3 = v(xdut.da_out_p)-v(xdut.xcore.xdrv.ce_p)
let vce4 = v(xdut.da_out_n)-v(xdut.xcore.xdrv.ce_n)
let vce5 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.etf)
let vce6 = v(xdut.xcore.xdrv.tail)-v(xdut.xcore.xdrv.ets)
let vce7 = v(xdut.xcore.xdbl.cn)
let vce8 = v(xdut.fd_out)-v(xdut.xcore.xdbl.cn)
let vce9 = v(iref)-v(xdut.xcore.xbias.er)
let vce10 = v(xdut.vb_da)-v(xdut.xcore.xbias.evb)
let vce11 = v(xdut.vb_fd)
let idrv = l.xdut.xnet.xt2.lpb#branch - l.xdut.xnet.xt2.lpa#branch
let idbl = -l.xdut.xnet.xt3.lpa#branch
let isup = -i(vsup)
wrdata dcop_noref.txt vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8 vce9 vce10 vce11 idrv idbl isup

* range pin open, reference back
alter iiref pwl = [ 0 0 0.5n 100u ]
alter @r.xfix.rrange[resistance] = 1e12
tran 2p 34n 0 10p
let idrv = l.xdut.xnet.xt2.lpb#branch - l.xdut.xnet.xt2.lpa#branch
wrdata dcop_open.txt idrv
.endc
.end
