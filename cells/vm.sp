* npn13G2 vector modulator: two gilbert cells, multi-tanh doublet lower stages
.subckt vm ip in qp qn outp outn ldp ldn ti_a ti_b tq_a tq_b di_a di_b dq_a dq_b pi ni pq nq vdd vss

* i cell, doublet pair a (big device on ip). Every npn13G2 instance draws its
* area with about 10% sigma whatever its nx, so each device is built from four
* separate units: about 5% a device instead of 10% for the small one.
xia1 cip ip ti_a vss npn13G2 Nx=4   $ big device x16 as four x4 units, re 3.6 ohm keeps re*gm near 0.08 at 1.2 ma
xia2 cip ip ti_a vss npn13G2 Nx=4   $ as xia1
xia3 cip ip ti_a vss npn13G2 Nx=4   $ as xia1
xia4 cip ip ti_a vss npn13G2 Nx=4   $ as xia1
xia5 cin in ti_a vss npn13G2 Nx=1   $ small device x4 as four x1 units, 1:4 offset of vt ln 4
xia6 cin in ti_a vss npn13G2 Nx=1   $ as xia5
xia7 cin in ti_a vss npn13G2 Nx=1   $ as xia5
xia8 cin in ti_a vss npn13G2 Nx=1   $ as xia5
* i cell, doublet pair b (big device on in)
xib1 cip ip ti_b vss npn13G2 Nx=1   $ small device of pair b, as xia5
xib2 cip ip ti_b vss npn13G2 Nx=1   $ as xia5
xib3 cip ip ti_b vss npn13G2 Nx=1   $ as xia5
xib4 cip ip ti_b vss npn13G2 Nx=1   $ as xia5
xib5 cin in ti_b vss npn13G2 Nx=4   $ big device of pair b, as xia1
xib6 cin in ti_b vss npn13G2 Nx=4   $ as xia1
xib7 cin in ti_b vss npn13G2 Nx=4   $ as xia1
xib8 cin in ti_b vss npn13G2 Nx=4   $ as xia1

* i cell quad, pi high steers cip to outp. The quads stay one x8 instance each,
* because their draws turn the i/q angle by 0.2 deg at most.
xiq1 outp pi cip vss npn13G2 Nx=8   $ up to 1.5 ma, vbe within 30 mv of the lower devices
xiq2 outn ni cip vss npn13G2 Nx=8   $ as xiq1
xiq3 outn pi cin vss npn13G2 Nx=8   $ as xiq1
xiq4 outp ni cin vss npn13G2 Nx=8   $ as xiq1

* q cell, same as i
xqa1 cqp qp tq_a vss npn13G2 Nx=4   $ as xia1
xqa2 cqp qp tq_a vss npn13G2 Nx=4   $ as xia1
xqa3 cqp qp tq_a vss npn13G2 Nx=4   $ as xia1
xqa4 cqp qp tq_a vss npn13G2 Nx=4   $ as xia1
xqa5 cqn qn tq_a vss npn13G2 Nx=1   $ as xia5
xqa6 cqn qn tq_a vss npn13G2 Nx=1   $ as xia5
xqa7 cqn qn tq_a vss npn13G2 Nx=1   $ as xia5
xqa8 cqn qn tq_a vss npn13G2 Nx=1   $ as xia5
xqb1 cqp qp tq_b vss npn13G2 Nx=1   $ as xia5
xqb2 cqp qp tq_b vss npn13G2 Nx=1   $ as xia5
xqb3 cqp qp tq_b vss npn13G2 Nx=1   $ as xia5
xqb4 cqp qp tq_b vss npn13G2 Nx=1   $ as xia5
xqb5 cqn qn tq_b vss npn13G2 Nx=4   $ as xia1
xqb6 cqn qn tq_b vss npn13G2 Nx=4   $ as xia1
xqb7 cqn qn tq_b vss npn13G2 Nx=4   $ as xia1
xqb8 cqn qn tq_b vss npn13G2 Nx=4   $ as xia1
xqq1 outp pq cqp vss npn13G2 Nx=8   $ as xiq1
xqq2 outn nq cqp vss npn13G2 Nx=8   $ as xiq1
xqq3 outn pq cqn vss npn13G2 Nx=8   $ as xiq1
xqq4 outp nq cqn vss npn13G2 Nx=8   $ as xiq1

* dummy doublets, on only at code 0, so the filter sees the input capacitance of an active doublet in every state.
* They are split as the active ones, so that load stays alike in every state.
xida1 dip ip di_a vss npn13G2 Nx=4   $ as xia1
xida2 dip ip di_a vss npn13G2 Nx=4   $ as xia1
xida3 dip ip di_a vss npn13G2 Nx=4   $ as xia1
xida4 dip ip di_a vss npn13G2 Nx=4   $ as xia1
xida5 din in di_a vss npn13G2 Nx=1   $ as xia5
xida6 din in di_a vss npn13G2 Nx=1   $ as xia5
xida7 din in di_a vss npn13G2 Nx=1   $ as xia5
xida8 din in di_a vss npn13G2 Nx=1   $ as xia5
xidb1 dip ip di_b vss npn13G2 Nx=1   $ as xia5
xidb2 dip ip di_b vss npn13G2 Nx=1   $ as xia5
xidb3 dip ip di_b vss npn13G2 Nx=1   $ as xia5
xidb4 dip ip di_b vss npn13G2 Nx=1   $ as xia5
xidb5 din in di_b vss npn13G2 Nx=4   $ as xia1
xidb6 din in di_b vss npn13G2 Nx=4   $ as xia1
xidb7 din in di_b vss npn13G2 Nx=4   $ as xia1
xidb8 din in di_b vss npn13G2 Nx=4   $ as xia1
xqda1 dqp qp dq_a vss npn13G2 Nx=4   $ as xia1
xqda2 dqp qp dq_a vss npn13G2 Nx=4   $ as xia1
xqda3 dqp qp dq_a vss npn13G2 Nx=4   $ as xia1
xqda4 dqp qp dq_a vss npn13G2 Nx=4   $ as xia1
xqda5 dqn qn dq_a vss npn13G2 Nx=1   $ as xia5
xqda6 dqn qn dq_a vss npn13G2 Nx=1   $ as xia5
xqda7 dqn qn dq_a vss npn13G2 Nx=1   $ as xia5
xqda8 dqn qn dq_a vss npn13G2 Nx=1   $ as xia5
xqdb1 dqp qp dq_b vss npn13G2 Nx=1   $ as xia5
xqdb2 dqp qp dq_b vss npn13G2 Nx=1   $ as xia5
xqdb3 dqp qp dq_b vss npn13G2 Nx=1   $ as xia5
xqdb4 dqp qp dq_b vss npn13G2 Nx=1   $ as xia5
xqdb5 dqn qn dq_b vss npn13G2 Nx=4   $ as xia1
xqdb6 dqn qn dq_b vss npn13G2 Nx=4   $ as xia1
xqdb7 dqn qn dq_b vss npn13G2 Nx=4   $ as xia1
xqdb8 dqn qn dq_b vss npn13G2 Nx=4   $ as xia1

* dummy quads into vdd, the same collector swing and miller capacitance as the real quads
xidq1 vdd pi dip vss npn13G2 Nx=8   $ as xiq1
xidq2 vdd ni dip vss npn13G2 Nx=8   $ as xiq1
xidq3 vdd pi din vss npn13G2 Nx=8   $ as xiq1
xidq4 vdd ni din vss npn13G2 Nx=8   $ as xiq1
xqdq1 vdd pq dqp vss npn13G2 Nx=8   $ as xiq1
xqdq2 vdd nq dqp vss npn13G2 Nx=8   $ as xiq1
xqdq3 vdd pq dqn vss npn13G2 Nx=8   $ as xiq1
xqdq4 vdd nq dqn vss npn13G2 Nx=8   $ as xiq1

* loads, across the tank inductors outside the core, which carry the dc and
* tune out the collector capacitance. Gain taken here comes after the doublets
* and adds no drive at the calibration tone.
xrlp ldp outp vss rppd w=1u l=7.4u   $ 2 kohm damps the tank off the port, 0.2 db against its 50 ohm; ac current only
xrln ldn outn vss rppd w=1u l=7.4u   $ as xrlp

* quad base decoupling, the sign lines must be ac ground
xcpi pi vss cap_cmim w=26u l=26u   $ 1 pf, common mode only
xcni ni vss cap_cmim w=26u l=26u   $ as xcpi
xcpq pq vss cap_cmim w=26u l=26u   $ as xcpi
xcnq nq vss cap_cmim w=26u l=26u   $ as xcpi

.ends vm
