band: high range, eight inputs from 28.5 to 32 GHz in one transient
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice

* 0.5 GHz steps every 1.7 ns from 13.3 ns, continuous phase; the first window opens 10 ns
* after the supply ramp, the others 0.5 ns after their step (the band has no spur row)
.param s1=13.3n s2=15.0n s3=16.7n s4=18.4n s5=20.1n s6=21.8n s7=23.5n tend=25.1n
.param c1={28.5g*s1} c2={c1+29g*(s2-s1)} c3={c2+29.5g*(s3-s2)} c4={c3+30g*(s4-s3)}
.param c5={c4+30.5g*(s5-s4)} c6={c5+31g*(s6-s5)} c7={c6+31.5g*(s7-s6)} cend={c7+32g*(tend-s7)}

vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 {vdd}

vph cyc 0 pwl(0 0 {s1} {c1} {s2} {c2} {s3} {c3} {s4} {c4} {s5} {c5} {s6} {c6} {s7} {c7} {tend} {cend})
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*v(cyc))}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*v(cyc))}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler

.control
set num_threads=1
option method=gear reltol=5e-4
save v(out_p) v(out_n)
tran 0.5p 25.1n 0 0.5p
let vd = v(out_p) - v(out_n)
wrdata band.txt vd
.endc
.end
