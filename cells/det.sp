.subckt det inp inn hold_i hold_q rd_i rd_q nbias ib_det vdd vddl vss

* bias reference, the pin sits 0.7 v above vb and biases the cascodes
xrc ib_det vb vss rppd w=1u l=26u                                                                  $ 0.7 v at 100 ua keeps the squarer vce at 0.55 to 0.7 v
xqref vb vb vss vss npn13G2 Nx=4                                                                   $ same density as the squarer, 25 ua a unit
xcvb vb vss cap_cmim w=20u l=20u                                                                   $ 0.6 pf, holds vb against the rectified base current
xcib ib_det vss cap_cmim w=20u l=20u                                                               $ 0.6 pf, cascode bases

* squarer, ac coupled from the channel output. a trim step moves the output
* common mode by about 90 mv within a few ns, and each mv at the bases moves x by
* tens of mv, so the bases sit on followers instead of a 10 kohm bias
xccp inp bp cap_cmim w=9u l=9u                                                                     $ 120 ff, 84% of the swing reaches the base, 18 ff on the output
xccn inn bn cap_cmim w=9u l=9u                                                                     $ 120 ff, 84% of the swing reaches the base, 18 ff on the output
xfp vc gp bp vss npn13G2 Nx=1                                                                      $ base follower, about 260 ohm of common-mode impedance below 100 mhz
xfn vc gn bn vss npn13G2 Nx=1                                                                      $ as xfp
xrgp vf gp vss rppd w=0.5u l=38.4u                                                                 $ 20 kohm, the follower's impedance rises towards it above 100 mhz
xrgn vf gn vss rppd w=0.5u l=38.4u                                                                 $ as xrgp
xcfp gp bp cap_cmim w=12u l=12u                                                                    $ 216 ff across the follower, whose own ft would make it 260 ohm at 9.5 ghz too
xcfn gn bn cap_cmim w=12u l=12u                                                                    $ as xcfp
xsp bp vs vss vss npn13G2 Nx=1                                                                     $ 100 ua follower sink, about 2 ff on the base
xsn bn vs vss vss npn13G2 Nx=1                                                                     $ as xsp
xq1 sq bp vss vss npn13G2 Nx=4                                                                     $ 100 ua over four units keeps re times ic small at the peaks
xq2 sq bn vss vss npn13G2 Nx=4                                                                     $ 100 ua over four units keeps re times ic small at the peaks
xqc pg ib_det sq vss npn13G2 Nx=2                                                                  $ cascode, keeps the squarer vce off the supply
cw_bp bp vss 2f
cw_bn bn vss 2f
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_sq sq vss 3f

* no-signal replica
xrmp bp br vss rppd w=0.5u l=19.2u                                                                 $ 10 kohm, the replica base sits at the squarer bases' common mode
xrmn bn br vss rppd w=0.5u l=19.2u                                                                 $ as xrmp
xqr rc br vss vss npn13G2 Nx=4                                                                     $ one squarer device, 100 ua
xqrc pr ib_det rc vss npn13G2 Nx=1                                                                 $ cascode, same squarer vce
cw_rc rc vss 2f

* mirrors
xp1 pg pg vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u               $ 200 ua at about 1 v source-gate
xp2 x pg vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                $ copies the squarer current to the output
xcpg vdd pg cap_cmim w=15u l=15u                                                                   $ 0.34 pf, filters the second harmonic
xp3 pr pr vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u               $ half of p1 for the 100 ua replica
xp4 nr pr vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u               $ 50 ua, a quarter of p1
xn1 nr nr vss vss sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                 $ 50 ua, low overdrive
xn2 x nr vss vss sg13_hv_nmos w=70u l=1u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u               $ 3.5 times the replica, the rest sets the no-signal level
cw_pg pg vss 5f
cw_pr pr vss 3f
cw_nr nr vss 3f
xp5 nq pq vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                 $ 100 ua from the quiet line
xn3 nq nq vss vss sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                 $ same density as n1, so xtk keeps its 300 ua
cw_nq nq vss 3f

* output
xrl x vss vss rppd w=1u l=34.6u                                                                    $ 9 kohm, about 0.4 v of reading at 80 mv and 85 c
xclamp x vb vss x sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u              $ off in use, holds x near 1.4 v at a -8 dbm tone
cw_x x vss 5f

* readout bias. its gate lines hang on nq, not on nr, because x kicks nr through
* xn2 and the replica now follows the squarer bases
xnb pbias nq vss vss sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u              $ 100 ua, so pbias returns within a few ns after ts kicks it
xpb pbias pbias vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u           $ 2.5 ua a micron at l = 1 um
xcpb vdd pbias cap_cmim w=15u l=15u                                                                $ 0.34 pf
xnp nbias pbias vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u           $ 25 ua
xnd nbias nbias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u           $ comparator preamplifier tail reference
xcnb nbias vss cap_cmim w=15u l=15u                                                                $ 0.34 pf
xnf pfol nq vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u               $ 25 ua
xpf pfol pfol vdd vdd sg13_hv_pmos w=30u l=4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u             $ long, for the matched buffer sources
xcpf vdd pfol cap_cmim w=15u l=15u                                                                 $ 0.34 pf, keeps buffer kicks off the gate line
cw_pbias pbias vss 5f
cw_nbias nbias vss 5f
cw_pfol pfol vss 5f

* track buffer shared by both holds, so its offset cancels in the comparison
xts ts pbias vdd vdd sg13_hv_pmos w=240u l=1u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u          $ 600 ua, half to the follower and half to the diode
xtp vss x ts ts sg13_hv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u             $ follower in its own well, gain near 1 and no load on the reading resistor
xtd tr tr ts ts sg13_hv_pmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u             $ same device at the same current drops ts back to x
xtk tr nq vss vss sg13_hv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u             $ 300 ua, tr must charge a hold and its buffer gate in a few ns
cw_ts ts vss 5f
cw_tr tr vss 5f
xctr tr vss cap_cmim w=18u l=18u                                                                   $ 0.5 pf, so each switch sees the same load on tr when it opens

* i hold switch driver on vdd, high hold_i holds
xla_i la_i hold_i vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ wide, flips the latch with a 1.08 v gate at -40 c
xlb_i lb_i vddl hold_i vss sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u      $ gate on vddl, source on the logic output, so no vddl inverter is needed
xpa_i la_i lb_i vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ weak pull-up the pull-downs must beat
xpb_i lb_i la_i vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ weak pull-up the pull-downs must beat
xgp_i gi lb_i vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ switch gate at vdd while tracking
xgn_i gi lb_i vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ weak on purpose, a 2 ns fall returns most channel charge to tr
cw_la_i la_i vss 3f
cw_lb_i lb_i vss 3f
cw_gi gi vss 3f

* i hold and its buffer
xs_i tr gi hi vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u               $ with the track buffer, settles the hold to 0.03 db well inside a clock
xch_i hi vss cap_cmim w=26u l=26u                                                                  $ 1 pf, about 10 mv of pedestal, the same on both holds
xf_i vss hi rd_i rd_i sg13_lv_pmos w=80u l=1.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u        $ 120 um2 in its own well, 0.28 mv sigma between the two buffers, wide for speed
xfs_i rd_i pfol vdd vdd sg13_hv_pmos w=96u l=4u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u      $ 80 ua at low overdrive, large so that the two currents match to 0.2%
cw_hi hi vss 3f
cw_rd_i rd_i vss 10f

* q hold switch driver on vdd
xla_q la_q hold_q vss vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u       $ as xla_i
xlb_q lb_q vddl hold_q vss sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u      $ as xlb_i
xpa_q la_q lb_q vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ as xpa_i
xpb_q lb_q la_q vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        $ as xpa_i
xgp_q gq lb_q vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ as xgp_i
xgn_q gq lb_q vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ as xgn_i
cw_la_q la_q vss 3f
cw_lb_q lb_q vss 3f
cw_gq gq vss 3f

* q hold and its buffer
xs_q tr gq hq vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u               $ as xs_i
xch_q hq vss cap_cmim w=26u l=26u                                                                  $ as xch_i
xf_q vss hq rd_q rd_q sg13_lv_pmos w=80u l=1.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u        $ as xf_i
xfs_q rd_q pfol vdd vdd sg13_hv_pmos w=96u l=4u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u      $ as xfs_i
cw_hq hq vss 3f
cw_rd_q rd_q vss 10f

* quiet current line, a copy of the reference diode's 100 ua
xqm qm vb vss vss npn13G2 Nx=4                                                                     $ same density as xqref
xqmc pq ib_det qm vss npn13G2 Nx=1                                                                 $ cascode, keeps xqm under 1.5 v at 2.7 v
xpq pq pq vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                 $ 2.5 ua a micron, low overdrive for vf at -40 c
cw_qm qm vss 2f
cw_pq pq vss 3f

* follower base line, one follower and one squarer-density diode at 100 ua
xpvf vf pq vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                $ 100 ua, about 0.3 v left at 2.3 v and -40 c
xqd1 vf gd e1 vss npn13G2 Nx=1                                                                     $ matches the followers, base resistor included
xrgd vf gd vss rppd w=0.5u l=38.4u                                                                 $ as xrgp
xqd2 e1 e1 vss vss npn13G2 Nx=4                                                                    $ squarer density, so each squarer device carries about the 100 ua of the reference
xcvf vf vss cap_cmim w=15u l=15u                                                                   $ 0.34 pf
cw_vf vf vss 3f
cw_e1 e1 vss 2f
cw_gd gd vss 2f

* follower sinks and collectors
xpvs vs pq vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u                $ 100 ua
xqsd vs vs vss vss npn13G2 Nx=1                                                                    $ sink reference
xcvs vs vss cap_cmim w=15u l=15u                                                                   $ 0.34 pf
xrvc vdd vc vss rppd w=1u l=16.5u                                                                  $ 4.3 kohm, keeps the follower vce under 1.5 v at 2.7 v and -40 c with a -8 dbm tone
xcvc vc vss cap_cmim w=15u l=15u                                                                   $ 0.34 pf
cw_vs vs vss 2f
cw_vc vc vss 3f
.ends det
