* ============================================================================
* comtap_ota.spice    PMOS-input folded-cascode OTA
* ============================================================================
* Multi-finger devices carry finger-shared diffusions: drains on the nf/2
* inner strips, sources on the nf/2+1 others, each strip 0.29 um long.

.subckt comtap_ota vdd vss inp inn out ib

* bias reference and tail
xref   ib     ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=16   l=8   nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16   $ diode on the 0.5 uA sink of comtap_bias
xtail  cs     ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=144  l=8   nf=18 ad=20.88  as=23.2   pd=149.22 ps=165.8   $ 9 x reference, 4.5 uA

* input pair
xinp   fp     inp    cs     cs     sky130_fd_pr__pfet_01v8_lvt w=700  l=1.4 nf=28 ad=101.5  as=108.75 pd=708.12 ps=758.7   $ W/L 500, weak inversion, 2 pF gate
xinn   fn     inn    cs     cs     sky130_fd_pr__pfet_01v8_lvt w=700  l=1.4 nf=28 ad=101.5  as=108.75 pd=708.12 ps=758.7

* folding sinks
* nfet_01v8 flicker noise falls with L^2 and does not depend on W, so each
* sink is three 20 um devices in series on 40 kOhm of res_high_po. W only
* sets the headroom, and the top device keeps 110 mV above saturation. The
* sink resistors and their replica are drawn from one 20 um unit, two and 22
* pieces, so the ratio of 11 holds with each piece's head resistance.
xskp1  fp     vbn    skp1   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58   $ 2.75 uA, 11 x replica
xskp2  skp1   vbn    skp2   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58
xskp3  skp2   vbn    skp3   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58
xrskp  skp3   vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=40                                            $ 40 kOhm, 0.11 V
xskn1  fn     vbn    skn1   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58
xskn2  skn1   vbn    skn2   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58
xskn3  skn2   vbn    skn3   vss    sky130_fd_pr__nfet_01v8     w=44   l=20  ad=12.76  as=12.76  pd=88.58  ps=88.58
xrskn  skn3   vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=40

* NMOS cascodes
xcnp   vbpc   vbnc   fp     vss    sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 0.5 uA, long for output resistance
xcnn   out    vbnc   fn     vss    sky130_fd_pr__nfet_01v8     w=8    l=4   ad=2.32   as=2.32   pd=16.58  ps=16.58

* PMOS cascodes and self-bias resistor
* The resistor carries the diode-side current and drops 0.14 V from the mirror
* gates (x) to the cascode gates (vbpc). That drop is added to the mirror's
* drain headroom at every corner, so no separate cascode bias is needed.
xcpp   x      vbpc   pp     vdd    sky130_fd_pr__pfet_01v8_lvt w=16   l=1   nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16   $ small, its gates load vbpc
xcpn   out    vbpc   pn     vdd    sky130_fd_pr__pfet_01v8_lvt w=16   l=1   nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xrs    x      vbpc   vss           sky130_fd_pr__res_high_po   w=0.35 l=222                                           $ 222 kOhm, splits the headroom of xcpp and xmpp at ff

* degenerated PMOS mirror
xmpp   pp     x      mp     vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=4   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ short for a fast mirror pole
xrmp   vdd    mp     vss           sky130_fd_pr__res_high_po   w=0.35 l=120                                           $ 120 kOhm, degeneration against mirror flicker
xmpn   pn     x      mn     vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
xrmn   vdd    mn     vss           sky130_fd_pr__res_high_po   w=0.35 l=120

* sink gate bias, a replica of one sink at 1/11 of its width
xb1    vbn    ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 0.25 uA
xrp1   vbn    vbn    rp1    vss    sky130_fd_pr__nfet_01v8     w=4    l=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrp2   rp1    vbn    rp2    vss    sky130_fd_pr__nfet_01v8     w=4    l=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrp3   rp2    vbn    rp3    vss    sky130_fd_pr__nfet_01v8     w=4    l=20  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrrp   rp3    vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=440                                           $ 11 x the sink resistor

* NMOS cascode bias, a replica sink under a replica cascode
* The replica sink is 10 % wider than its share of the current, so it sits
* just below saturation at a level that vbn sets. At the matched width its
* drain would float along its flat output curve. The cascode replica runs in
* strong inversion, and its gate drive over that of xcnp puts the folding
* nodes about 0.18 V above the replica's drain at tt. Both halves track the
* sinks, which keep 120 to 165 mV above saturation at every corner and at
* every crossing. xcrep stays at L = 10, because the ss model card for
* W=0.42, L=20 stops the run on a negative pclm.
xb2    vbnc   ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=8    l=8   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ 0.25 uA
xcrep  vbnc   vbnc   cr     vss    sky130_fd_pr__nfet_01v8     w=0.42 l=10  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ W/L of 1/24, sets the sink margin
xsrep1 cr     vbn    sr1    vss    sky130_fd_pr__nfet_01v8     w=4.4  l=20  ad=1.276  as=1.276  pd=9.38   ps=9.38    $ 1.1 x the vbn replica at its current
xsrep2 sr1    vbn    sr2    vss    sky130_fd_pr__nfet_01v8     w=4.4  l=20  ad=1.276  as=1.276  pd=9.38   ps=9.38
xsrep3 sr2    vbn    sr3    vss    sky130_fd_pr__nfet_01v8     w=4.4  l=20  ad=1.276  as=1.276  pd=9.38   ps=9.38
xrsrep sr3    vss    vss           sky130_fd_pr__res_high_po   w=0.35 l=440                                           $ 22 pieces of the sinks' unit, the vbn replica's drop

.ends comtap_ota
