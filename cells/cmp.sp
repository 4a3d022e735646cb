.subckt cmp ina inb strobe decision nbias vdd vddl vss

* preamplifier on vdd, its tail from the detector's bias line, folded down to the strongarm's input level
xptail pre_tail nbias vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u     $ 40 ua
xpin_a load_a ina pre_tail vss sg13_lv_nmos w=60u l=5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u    $ 300 um2 a side, 0.32 mv sigma for the pair, inputs up to 1.8 v
xpin_b load_b inb pre_tail vss sg13_lv_nmos w=60u l=5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u    $ 300 um2 a side, 0.32 mv sigma for the pair, inputs up to 1.8 v
xld_a load_a load_a vdd vdd sg13_hv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u          $ low overdrive keeps the pair out of triode at 2.3 v, short so the load pole recovers from overdrive within a strobe
xlm_a pre_p load_a vdd vdd sg13_hv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u           $ as xld_a
xld_b load_b load_b vdd vdd sg13_hv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u          $ as xld_a
xlm_b pre_n load_b vdd vdd sg13_hv_pmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u           $ as xld_a
xbl_a load_a nbias vss vss sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u          $ about 2.5 ua, keeps the starved diode on; 36 um2 so its mismatch stays small
xbl_b load_b nbias vss vss sg13_hv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u          $ as xbl_a
xrl_p pre_p vss vss rppd w=1u l=147u                                                                 $ 38 kohm, 0.85 v at 22.5 ua for the strongarm pair
xrl_n pre_n vss vss rppd w=1u l=147u                                                                 $ as xrl_p
cw_load_a load_a vss 3f
cw_load_b load_b vss 3f
cw_pre_n pre_n vss 2f
cw_pre_p pre_p vss 2f
cw_pre_tail pre_tail vss 2f

* strongarm, evaluates while strobe is high
xtail tail strobe vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ weak tail, pair near weak inversion for gain
xina di_a pre_p tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u        $ 8 um2 a side, offset divided by the preamplifier gain
xinb di_b pre_n tail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u        $ 8 um2 a side, offset divided by the preamplifier gain
xna out_b out_a di_a vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ long, latch mismatch reaches the input
xnb out_a out_b di_b vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ long, latch mismatch reaches the input
xpa out_b out_a vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ long, latch mismatch reaches the input
xpb out_a out_b vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ long, latch mismatch reaches the input
xra out_b strobe vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset, done well inside half a clock
xrb out_a strobe vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset, done well inside half a clock
xrda di_a strobe vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset, done well inside half a clock
xrdb di_b strobe vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset, done well inside half a clock
cw_tail tail vss 2f
cw_di_a di_a vss 2f
cw_di_b di_b vss 2f
cw_out_a out_a vss 1f
cw_out_b out_b vss 1f

* the inverters give out_a and out_b a load that does not follow the latch state
xia_n set out_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ small, same on both sides
xia_p set out_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ small, same on both sides
xib_n reset out_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ small, same on both sides
xib_p reset out_a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ small, same on both sides

* nor latch, set when ina is the higher
xl1n1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum nor
xl1n2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum nor
xl1p1 l1 set vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ series pair at twice the width
xl1p2 qb q l1 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ series pair at twice the width
xl2n1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ minimum nor
xl2n2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum nor
xl2p1 l2 reset vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ series pair at twice the width
xl2p2 q qb l2 vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ series pair at twice the width
cw_set set vss 1f
cw_reset reset vss 1f
cw_q q vss 1f
cw_qb qb vss 1f

* output buffer, with a matching dummy on qb
xo1n buffered q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ light load on the latch
xo1p buffered q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ light load on the latch
xo2n decision buffered vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives the route to the logic
xo2p decision buffered vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the route to the logic
xd1n dummy qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ same load on qb as on q
xd1p dummy qb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ same load on qb as on q
cw_buffered buffered vss 1f
.ends cmp
