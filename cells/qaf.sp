* second-order quadrature all-pass filter, 80 ohm, centred on 9.5 ghz
.subckt qaf inp inn ip in qp qn vbl vss

* input coupling from the emitter followers
xckp inp ap cap_cmim w=36.5u l=36.5u   $ 2 pf
xckn inn an cap_cmim w=36.5u l=36.5u   $ as xckp

* i branch, series l into r parallel c: low-pass
xl1p ap ip ind l=1.34n   $ 80 ohm at 9.5 ghz
xl1n an in ind l=1.34n   $ as xl1p
xr1p ip r1p vss rppd w=4u l=0.90u   $ 76 ohm with contacts, i drive 0.5 db under q, where slow resistors drive i harder at -40 c
xr1n in r1n vss rppd w=4u l=0.90u   $ as xr1p
xx1p r1p vbl cap_cmim w=37.3u l=37.3u   $ 2.09 pf = l/(r rl) with r at the 80 ohm design impedance, cancels the inductor loss in the i/q ratio there
xx1n r1n vbl cap_cmim w=37.3u l=37.3u   $ as xx1p
xc1 ip in cap_cmim w=3u l=3u   $ 105 ff differential less the modulator input and wiring
xb1p ip vbl vss rppd w=1u l=19u   $ 5 kohm dc return for the i bases
xb1n in vbl vss rppd w=1u l=19u   $ as xb1p

* q branch, series r into l parallel c: band-pass, 90 degrees ahead at every frequency
xr2p ap r2p vss rppd w=4u l=0.96u   $ 80 ohm with contacts, the design impedance at 9.5 ghz
xr2n an r2n vss rppd w=4u l=0.96u   $ as xr2p
xx2p r2p qp cap_cmim w=37.3u l=37.3u   $ as xx1p
xx2n r2n qn cap_cmim w=37.3u l=37.3u   $ as xx2p
xl2p qp vbl ind l=1.34n   $ as xl1p
xl2n qn vbl ind l=1.34n   $ as xl1p
xc2 qp qn cap_cmim w=3u l=3u   $ as xc1

* estimated wire loads
cw_ip ip vss 10f
cw_in in vss 10f
cw_qp qp vss 10f
cw_qn qn vss 10f
.ends qaf
