chain: both ranges at 28.5, 30 and 32 GHz in one transient
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* frequency plan (s), continuous phase through the steps
* windows open 10 ns after the supply ramp, 0.8 ns after a frequency step and 8 ns after
* the range switch
* (0.5 ns leaves the previous carrier at -54 dBm beside the new one at hot crossings)
.param f1=30g f2=28.5g f3=32g
.param ta=13.2n tb=16.3n tc=19.2n td=29.4n te=32.5n tend=35.4n
.param ca={f1*ta} cb={ca+f2*(tb-ta)} cc={cb+f3*(tc-tb)} cd={cc+f1*(td-tc)} ce={cd+f2*(te-td)} cend={ce+f3*(tend-te)}

* supply and reference together at power-up, range high, low from tc
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} {tc} {vdd} {tc+50p} 0)

* 0 dBm available from 100 ohm differential
vph cyc 0 pwl(0 0 {ta} {ca} {tb} {cb} {tc} {cc} {td} {cd} {te} {ce} {tend} {cend})
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*v(cyc))}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*v(cyc))}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

.control
set num_threads=1
option method=gear reltol=5e-4
save v(out_p) v(out_n) v(vsrc) i(vsup) v(iref) l.xdut.xnet.xt2.lpa#branch l.xdut.xnet.xt2.lpb#branch l.xdut.xnet.xt3.lpa#branch
tran 0.5p 35.4n 0 0.5p
let vd = v(out_p) - v(out_n)
let pdc = -v(vsrc)*i(vsup) + v(iref)*100u
let idrv = l.xdut.xnet.xt2.lpb#branch - l.xdut.xnet.xt2.lpa#branch
let idbl = -l.xdut.xnet.xt3.lpa#branch
wrdata chain.txt vd pdc idrv idbl
.endc
.end
