* coil and transformer models of the lumped networks outside the core

* centre-tapped transformer, both windings split in halves
* lp, ls: differential inductance of each whole winding
* q: quality factor at f0, the coil's own centre frequency
* k: coupling between the whole windings, kh: between the halves of one winding
.subckt xfmr p1 p2 pct s1 s2 sct lp=200p ls=200p k=0.7 kh=0.5 q=12 f0=30g
.param lhp={lp/(2*(1+kh))} lhs={ls/(2*(1+kh))} kx={k*(1+kh)/2}
.param rhp={6.2832*f0*lp/(2*q)} rhs={6.2832*f0*ls/(2*q)}
lpa p1 pa {lhp}
rpa pa pct {rhp}
lpb pct pb {lhp}
rpb pb p2 {rhp}
lsa s1 sa {lhs}
rsa sa sct {rhs}
lsb sct sb {lhs}
rsb sb s2 {rhs}
kpp lpa lpb {kh}
kss lsa lsb {kh}
kac lpa lsa {kx}
kbd lpb lsb {kx}
kad lpa lsb {kx}
kbc lpb lsa {kx}
.ends xfmr

* single coil
.subckt coil a b l=200p q=12 f0=30g
l1 a m {l}
r1 m b {6.2832*f0*l/q}
.ends coil
