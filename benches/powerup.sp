powerup: supply ramp in the low range, switch to high, then back to low
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* reference after the supply, low at power-up, high from 18.2 ns, low again from 28.4 ns
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 2n 0 3n {iref_ua*1u})
vrange rsrc 0 pwl(0 0 18.2n 0 18.25n {vdd} 28.4n {vdd} 28.45n 0)

* 30 GHz at 0 dBm available from 100 ohm differential
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

.control
set num_threads=1
option method=gear reltol=5e-4
save v(out_p) v(out_n)
tran 0.5p 38.6n 0 0.5p
let vd = v(out_p) - v(out_n)
wrdata powerup.txt vd
.endc
.end
