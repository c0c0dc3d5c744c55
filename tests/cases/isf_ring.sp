* Three-stage behavioural ring for the ISF tool tests (no PDK)
.param vdd=0.7 gain=10 rout=10k cload=10f

b1 d1 0 v = {vdd/2} * (1 - tanh({gain} * (v(c) - {vdd/2})))
r1 d1 a {rout}
c1 a 0 {cload}

b2 d2 0 v = {vdd/2} * (1 - tanh({gain} * (v(a) - {vdd/2})))
r2 d2 b {rout}
c2 b 0 {cload}

b3 d3 0 v = {vdd/2} * (1 - tanh({gain} * (v(b) - {vdd/2})))
r3 d3 c {rout}
c3 c 0 {cload}

.ic v(a)=0 v(b)=0.7 v(c)=0.35
