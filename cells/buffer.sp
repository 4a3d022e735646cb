* differential cascode input buffer with emitter followers into the quadrature filter
.subckt buffer inp inn outp outn ib_buf vdd vss

* input coupling and 100 ohm termination
xcip inp bp cap_cmim w=36.5u l=36.5u   $ 2 pf, 8 ohm at 9.5 ghz
xcin inn bn cap_cmim w=36.5u l=36.5u   $ as xcip
xrtp bp nbias vss rppd w=6u l=0.88u   $ 50 ohm a side, contacts included
xrtn bn nbias vss rppd w=6u l=0.88u   $ as xrtp

* bias replica. The helper xqh supplies every base on nbias, so the replica
* carries all of ib_buf and the currents stay ptat however beta moves.
xqr rcd nbias rep vss npn13G2 Nx=1   $ density of the input pair
vloop_helper rcd rc 0   $ loop-break probe at the replica's collector, a wire in use
xrr rep vss vss rppd w=1u l=5.3u   $ 1.44 kohm, 1.34 ma in each input device
xqrc ib_buf ib_buf rc vss npn13G2 Nx=1   $ diode, keeps the replica near one vbe of vce
xqh hc ib_buf nbias vss npn13G2 Nx=1   $ helper, 60 to 80 ua
xrhc vdd hc vss rppd w=1u l=38.4u   $ 10 kohm keeps the helper under 1.5 v vce at 2.7 v
xrpd nbias vss vss rppd w=1u l=76u   $ 20 kohm, helper current when beta is high
xcb nbias vss cap_cmim w=26u l=26u   $ 1 pf, ac ground of the termination centre
xcib ib_buf vss cap_cmim w=36.5u l=36.5u   $ 2 pf, dominant pole of the helper loop

* input pair
xq1 c1 bp e1 vss npn13G2 Nx=10   $ 1.34 ma
xq2 c2 bn e2 vss npn13G2 Nx=10   $ as xq1
xre1 e1 vss vss rppd w=4u l=1.27u   $ 100 ohm, 89 mv a side (-8 dbm) stays linear
xre2 e2 vss vss rppd w=4u l=1.27u   $ as xre1

* cascode, base at 0.825 vdd
xq3 k1 vcas c1 vss npn13G2 Nx=4   $ 0.33 ma per emitter unit
xq4 k2 vcas c2 vss npn13G2 Nx=4   $ as xq3
xrd1 vdd vcas vss rppd w=1u l=16.66u   $ 4.4 kohm
xrd2 vcas vss vss rppd w=1u l=79.53u   $ 20.6 kohm, 100 ua divider
xcc vcas vss cap_cmim w=26u l=26u   $ 1 pf

* loads
xrc1 vdd k1 vss rppd w=4u l=2.01u   $ 148 ohm, sets the drive into the filter and so the modulator's compression at the calibration tone
xrc2 vdd k2 vss rppd w=4u l=2.01u   $ as xrc1

* emitter followers with replica-biased sinks
xq5 vdd k1 outp vss npn13G2 Nx=4   $ 2.3 ma
xq6 vdd k2 outn vss npn13G2 Nx=4   $ as xq5
xrf7 outp f7 vss rppd w=4u l=2.04u   $ 150 ohm keeps the sink under 1.5 v vce at 2.7 v
xrf8 outn f8 vss rppd w=4u l=2.04u   $ as xrf7
xq7 f7 nbias s7 vss npn13G2 Nx=10   $ 2.3 ma sink
xq8 f8 nbias s8 vss npn13G2 Nx=10   $ as xq7
xrs7 s7 vss vss rppd w=4u l=0.5u   $ 50 ohm
xrs8 s8 vss vss rppd w=4u l=0.5u   $ as xrs7

* estimated wire loads
cw_k1 k1 vss 10f
cw_k2 k2 vss 10f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_nbias nbias vss 10f
cw_ib ib_buf vss 10f
.ends buffer
