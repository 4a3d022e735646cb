* 5-bit binary steering current dac, every bit split in two halves for the two doublet tails
.subckt dac outa outb dumpa dumpb iref c4 c3 c2 c1 c0 zero vdd vsw vss

* dump cascodes. The unused units go to vdd through them, above the dummy
* doublets, which stay off. At code 0 zero pulls their gates down and the
* dummy doublets take all 31 units, so the filter sees an active doublet.
xrct vdd gcas vss rppd w=0.5u l=19.2u   $ 10 kohm, with xrcb sets gcas at 0.8 vdd
xrcb gcas vss vss rppd w=0.5u l=77u   $ 40 kohm, 50 ua in the divider
xcza gcas zero vss vss sg13_hv_nmos w=12u l=0.5u ng=2 as=2.72p ad=2.72p ps=14.72u pd=14.72u   $ holds gcas near 0.3 v against 10 kohm with a 1.08 v gate
xcasa vdd gcas dumpa vss sg13_hv_nmos w=120u l=0.45u ng=12 as=23.5p ad=21.5p ps=131.3u pd=118.6u   $ up to 30 units at low overdrive, so the dump stays above the dummy emitter at 2.3 v and 85 c
xcasb vdd gcas dumpb vss sg13_hv_nmos w=120u l=0.45u ng=12 as=23.5p ad=21.5p ps=131.3u pd=118.6u   $ as xcasa
cw_gcas gcas vss 5f

* follower load on the gate line
xra iref iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ one unit, two thirds of the pin load
xrb iref iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ second third of the pin load

* keepers, so a tail or dump with no unit on it sits at a fixed bias at once
* instead of drifting up for microseconds and moving the filter load with it
xka outa iref vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ about 3 ua, a sixteenth of a finger
xkb outb iref vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ as xka
xkc dumpa iref vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ as xka
xkd dumpb iref vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ as xka

* switch gate drivers on vsw. The code bits arrive on vddl, whose ripple would
* move each on switch's source and so its unit's drain. Strong pull-ups and weak
* pull-downs keep a unit from being left without a path while its pair changes over.
xpx4 x4 c4 vsw vsw sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the tail driver's gates in tens of ps
xnx4 x4 c4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xpx4
xpb4 b4 x4 vsw vsw sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.16p ps=9.36u pd=0.58u   $ 0.13 pf of tail gates in about 0.1 ns
xnb4 b4 x4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ an eighth of the pull-up, the tail lets go late
xpn4 n4 c4 vsw vsw sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.16p ps=9.36u pd=0.58u   $ 0.13 pf of dump gates in about 0.1 ns
xnn4 n4 c4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ an eighth of the pull-up, the dump lets go late
xpx3 x3 c3 vsw vsw sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ half of bit 4
xnx3 x3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ half of bit 4
xpb3 b3 x3 vsw vsw sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ half of bit 4
xnb3 b3 x3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ half of bit 4
xpn3 n3 c3 vsw vsw sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ half of bit 4
xnn3 n3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.18u pd=1.18u   $ half of bit 4
xpx2 x2 c2 vsw vsw sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ quarter of bit 4
xnx2 x2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ near the smallest width
xpb2 b2 x2 vsw vsw sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ quarter of bit 4
xnb2 b2 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ near the smallest width
xpn2 n2 c2 vsw vsw sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ quarter of bit 4
xnn2 n2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ near the smallest width
xpx1 x1 c1 vsw vsw sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as bit 2
xnx1 x1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2
xpb1 b1 x1 vsw vsw sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ eighth of bit 4
xnb1 b1 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2
xpn1 n1 c1 vsw vsw sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ eighth of bit 4
xnn1 n1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2
xpx0 x0 c0 vsw vsw sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as bit 2
xnx0 x0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2
xpb0 b0 x0 vsw vsw sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ as bit 1
xnb0 b0 x0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2
xpn0 n0 c0 vsw vsw sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=1.68u pd=1.68u   $ as bit 1
xnn0 n0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=0.98u pd=0.98u   $ as bit 2

* rail reserve for the driver edges
xcsw vsw vss cap_cmim w=58u l=58u   $ 5 pf, with the other dac 45 mv of droop when every gate of both changes

* units, one instance a bit and half, 2^k fingers of 4u/2u, 48.4 ua a finger at 27 c
xa0 sa0 iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ 8 um2 a finger, gate line near 4.5 pf
xb0 sb0 iref vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=4.68u pd=4.68u   $ half b of bit 0
xa1 sa1 iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.16p ps=9.36u pd=0.58u   $ bit 1, 2 fingers
xb1 sb1 iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.16p ps=9.36u pd=0.58u   $ half b of bit 1
xa2 sa2 iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.88p ad=2.32p ps=9.94u pd=1.16u   $ bit 2, 4 fingers
xb2 sb2 iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=3.88p ad=2.32p ps=9.94u pd=1.16u   $ half b of bit 2
xa3 sa3 iref vss vss sg13_lv_nmos w=32u l=2u ng=8 as=6.2p ad=4.64p ps=11.1u pd=2.32u   $ bit 3, 8 fingers
xb3 sb3 iref vss vss sg13_lv_nmos w=32u l=2u ng=8 as=6.2p ad=4.64p ps=11.1u pd=2.32u   $ half b of bit 3
xa4 sa4 iref vss vss sg13_lv_nmos w=64u l=2u ng=16 as=10.8p ad=9.28p ps=13.4u pd=4.64u   $ bit 4, 16 fingers
xb4 sb4 iref vss vss sg13_lv_nmos w=64u l=2u ng=16 as=10.8p ad=9.28p ps=13.4u pd=4.64u   $ half b of bit 4

* steering pairs, tail when the bit is high, dummy doublet when low
xsa0 outa b0 sa0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ 2 um a finger, the tail capacitance of the series switches it replaces
xda0 dumpa n0 sa0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ matches its tail switch
xsb0 outb b0 sb0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ as xsa0
xdb0 dumpb n0 sb0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=2.68u pd=2.68u   $ as xda0
xsa1 outa b1 sa1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=5.36u pd=0.58u   $ 2 fingers of 2 um, as xsa0
xda1 dumpa n1 sa1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=5.36u pd=0.58u   $ matches xsa1
xsb1 outb b1 sb1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=5.36u pd=0.58u   $ 2 fingers of 2 um, as xsa0
xdb1 dumpb n1 sb1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=5.36u pd=0.58u   $ matches xsb1
xsa2 outa b2 sa2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.94p ad=1.16p ps=5.94u pd=1.16u   $ 4 fingers of 2 um, as xsa0
xda2 dumpa n2 sa2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.94p ad=1.16p ps=5.94u pd=1.16u   $ matches xsa2
xsb2 outb b2 sb2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.94p ad=1.16p ps=5.94u pd=1.16u   $ 4 fingers of 2 um, as xsa0
xdb2 dumpb n2 sb2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.94p ad=1.16p ps=5.94u pd=1.16u   $ matches xsb2
xsa3 outa b3 sa3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.1p ad=2.32p ps=7.1u pd=2.32u   $ 8 fingers of 2 um, as xsa0
xda3 dumpa n3 sa3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.1p ad=2.32p ps=7.1u pd=2.32u   $ matches xsa3
xsb3 outb b3 sb3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.1p ad=2.32p ps=7.1u pd=2.32u   $ 8 fingers of 2 um, as xsa0
xdb3 dumpb n3 sb3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.1p ad=2.32p ps=7.1u pd=2.32u   $ matches xsb3
xsa4 outa b4 sa4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.42p ad=4.64p ps=9.42u pd=4.64u   $ 16 fingers of 2 um, as xsa0
xda4 dumpa n4 sa4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.42p ad=4.64p ps=9.42u pd=4.64u   $ matches xsa4
xsb4 outb b4 sb4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.42p ad=4.64p ps=9.42u pd=4.64u   $ 16 fingers of 2 um, as xsa0
xdb4 dumpb n4 sb4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.42p ad=4.64p ps=9.42u pd=4.64u   $ matches xsb4

* estimated wire loads
cw_sa0 sa0 vss 3f
cw_sb0 sb0 vss 3f
cw_sa1 sa1 vss 4f
cw_sb1 sb1 vss 4f
cw_sa2 sa2 vss 6f
cw_sb2 sb2 vss 6f
cw_sa3 sa3 vss 10f
cw_sb3 sb3 vss 10f
cw_sa4 sa4 vss 18f
cw_sb4 sb4 vss 18f
cw_b4 b4 vss 8f
cw_b3 b3 vss 5f
cw_b2 b2 vss 4f
cw_b1 b1 vss 3f
cw_b0 b0 vss 3f
cw_n4 n4 vss 8f
cw_n3 n3 vss 5f
cw_n2 n2 vss 4f
cw_n1 n1 vss 3f
cw_n0 n0 vss 3f
cw_outa outa vss 40f
cw_outb outb vss 40f
cw_dumpa dumpa vss 40f
cw_dumpb dumpb vss 40f
cw_iref iref vss 60f
cw_vsw vsw vss 20f
.ends dac
