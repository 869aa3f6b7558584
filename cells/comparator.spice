* Offset-cancellation comparator

.subckt comparator out vref inn vp clk cal hold ibias vdd vss

* Buffer cal and hold
* Logic PMOS are 0.25 um long, because at 0.15 um each idle gate leaks about 50 nA at ff 85 C.
XMcal1n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcal1p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcal2n calbuf calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcal2p calbuf calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold2n holdbuf holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold2p holdbuf holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Enable while cal or the latched cal is high
XMe1n enb calbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe2n enb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe1p emid calbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe2p enb q emid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe3n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe3p en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Open the latch while clk is low and en is high
* Nothing in the cell follows clk while en is low, so a free-running clock costs no supply current in Off and Active.
XMlo1n latchen clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlo2n latchen enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlo1p lomid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo2p latchen clk lomid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo3n latchenb latchen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlo3p latchenb latchen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clock gate latch
* One more inverter on the data side, so cal arriving 0.3 ns after a rising edge finds the latch closed
XMcal3n cald calbuf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcal3p cald calbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlin x latchen cald vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlip x latchenb cald vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlq1n q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlq1p q x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlq2n xfb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlq2p xfb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlfn x latchenb xfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlfp x latchen xfb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clear the latch while hold is high, so it never starts a window from a metastable operating point
XMlclr x holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Gate the clock
* clk drives the lower device, so the stack's middle node is recharged from vss, never from vdd, while q is low
XMg1n gclkb q gmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg2n gmid clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clk's PMOS 2 um wide: gclkb rises and ends ph2 0.6 ns after clk falls at ss -40 C
XMg1p gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2p gclkb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias input
* Low-threshold diode keeps ibias near vdd - 0.9 V, so the bias block's sink stays saturated at ss 1.62 V
XMbdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Series switch opens the reference path, so the bias block sinks nothing from here while idle
XMbsw pbias en ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pull the mirror gates to vdd while idle
XMboff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Turn the reference into an NMOS gate voltage, 20 uA
XMbp nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preamplifier
* Tail of 40 uA, two diode copies, wide so it stays saturated below 0.2 V at ss -40 C
XMt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pair of 24 um2 each, 1.0 mV offset sigma; wide for a low Vgs at the 0.81 V input level
XMpa pa_out out tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMpb pa_ref vref tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* Loads of 39 kOhm for a gain of about 10, outputs near vdd - 0.8 V
* Drawn at 0.35 um, the nearest width the kit draws to 0.5 um, and shortened for the same value; 0.4 mV of offset
XRla vdd pa_out vss sky130_fd_pr__res_high_po_0p35 l=38.65
XRlb vdd pa_ref vss sky130_fd_pr__res_high_po_0p35 l=38.65

* Non-overlapping phases
* ph1 parks the injector and resets the latch, ph2 connects the injector to inn.
* Each phase is one gate that waits for the other to fall, so they never overlap, and ph2 rises
* 1.0 ns after clk at ss -40 C; a chain of eight gates took 7 ns there and cut ph2 short.
* ph1 falls while clk and q are high; 1 um NMOS, so it falls 0.4 ns after clk at ss -40 C
* clk drives the lower device, as in the clock gate.
XMp1an p1mid clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1bn ph1 q p1mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1cn ph1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ph1 rises once ph2 has fallen; 3 um PMOS in series, back 1.4 ns after clk falls at ss -40 C
XMp1ap p1pm clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1bp p1pm q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1cp ph1 ph2 p1pm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ph2 rises once ph1 and gclkb are low, ph1's device at the output since ph1 falls last
* 3 um PMOS in series, so ph2 rises 0.65 ns after ph1 falls at ss -40 C; gclkb's 1 um NMOS ends it.
XMp2an ph2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2bn ph2 gclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2ap p2pm gclkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2bp ph2 ph1 p2pm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Clock the latch with ph1 inverted
* ck rises with ph2, and the latch's decision and driver take over 1 ns more at every corner, so the
* plates move with the injector on; ck falls only after ph2, so no plate returns through the injector.
* 3 um PMOS and 1.5 um NMOS for the latch's tail and resets
XMckn ck ph1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMckp ck ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Regenerative latch
* Tail in two halves, one at each end of the mirrored latch, so ck reaches both sides alike
XMst1 sa_tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMst2 sa_tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Inputs of 2 um2 and cross pairs at 0.3 um and more, so the latch adds under 1 mV at the input
XMsa1 sa_d1 pa_out sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsa2 sa_d2 pa_ref sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low-threshold cross pairs: at ss 1.62 V -40 C standard devices left both outputs near 0.7 V, below
* threshold on both sides, and a decision near balance took over 5 ns; these take about 1 ns.
XMsn1 sa_o1 sa_o2 sa_d1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn2 sa_o2 sa_o1 sa_d2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp1 sa_o1 sa_o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp2 sa_o2 sa_o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reset all four nodes high while ck is low
* 1 um on the outputs, so the up and down plates are back 2.2 and 2.9 ns after clk falls at ss -40 C;
* 0.5 um on the inner nodes, to keep the load on ck light
XMsr1 sa_o1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr2 sa_o2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr3 sa_d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsr4 sa_d2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Packet drivers
* sa_o1 and sa_o2 drive equal inverters, so the latch stays balanced. At ss -40 C a 2 um PMOS moves the
* up plate 1.1 ns after a decision near balance, and the down plate's 1 um NMOS, one stage later, 0.7 ns
* after a clear one.
* sa_o2 falls when out is above vref: the up plate rises and pushes charge into inn
XMup1n upbot sa_o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMup1p upbot sa_o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sa_o1 falls when out is below vref: the down plate falls and pulls charge out of inn
XMdn1n sa_o1b sa_o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdn1p sa_o1b sa_o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2n dnbot sa_o1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2p dnbot sa_o1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Packet capacitors
* Each packet is a 2 um MIM, the smallest the kit draws, in series with a 10 x 4 um one (85 fF), so a
* full vdd step on one bottom plate moves about 15 fC at 1.8 V, 12 % less than the 2 um MIM alone with
* its wiring: the middle node's 7 fF of its own and the larger MIM divide the packet
XCup injtop upmid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCup2 upmid upbot sky130_fd_pr__cap_mim_m3_1 w=10 l=4
XCdn injtop dnmid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCdn2 dnmid dnbot sky130_fd_pr__cap_mim_m3_1 w=10 l=4
* Park each middle node at its bottom plate's rest level
* The up node is parked with ph1, before its plate falls, so a floating node never drags injtop below vss.
* The down node is parked only once its plate is back at vdd. Parked with ph1, it was pulled from near vss
* towards vdd across the 85 fF while the plate was still low, and rose above vdd when the plate returned.
* Minimum size, so little channel charge reaches injtop as they open
XMupk upmid ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdnpk dnmid dnpark vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Park the down node while ph1 and the down plate are high
* Minimum size: the gate drives only the 0.42 um park device
XMdq1n dnpark ph1 dqmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdq2n dqmid dnbot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdq1p dnpark ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdq2p dnpark dnbot vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injector switches
* Minimum size, so little channel charge reaches inn
* Low threshold: at ss -40 C a standard device near 0.6 V has 0.15 V of overdrive. As the injector, it
* left the packet short of settling within ph2; as the park, it took about 2 ns to bring injtop back to
* vp after the returning plates kicked it, which cost 15 to 20 % of the down packets with a 5.7 ns low phase.
XMpark injtop ph1 vp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinj inn ph2 injtop vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preset switches
* inn to vp: 2 kOhm at ss -40 C against 22 pF, under 1 fC of channel charge at release
XMpin inn holdbuf vp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* out to vref, a transmission gate because vref sits at mid-supply
XMpon out holdbuf vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpop out holdb vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
