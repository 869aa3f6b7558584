* Two-stage Miller OTA

.subckt ota inp inn out ibias amp_en vdd vss

* Enable inverter
* Small devices, the switch gates load it with only 0.15 pF
XMinvp en_b amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinvn en_b amp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias diode
* Two 4 um fingers form the mirror unit, 10 uA per finger at 20 uA
XMdiode ibias ibias diode_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
* Always-on copy of the enable switches at the same current density, so the mirror ratios hold
XMswd diode_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the sources' gate to vdd above a few MHz
* The tail's and the second stage's gates load ibias with about 2 pF, partly towards nodes that do
* not follow vdd, so at 10 MHz their Vsg took a tenth of any supply ripple and out rejected vdd by
* only 32.8 dB (ss 27 C). A low-threshold PMOS of 4 x 12 um x 4 um (about 1.4 pF), inverted at the
* diode's Vsg (1.13 to 1.26 V against a threshold of 0.25 to 0.67 V over the corners), ties the
* gate to vdd there; 12 um fingers keep it within 15 um of its well's tap.
XMbyp vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=13.92 as=13.92 pd=56.4 ps=56.4

* Tail source, 760 uA
* 76 fingers, Vsd,sat 0.13 V at ss -40 C leaves headroom with vp at 0.57 V and vdd at 1.62 V.
* The current is set by the input noise: 560 uA left the pair and mirror at 22.5 uV at ss 85 C.
XMtail tail ibias tail_s vdd sky130_fd_pr__pfet_01v8 w=304 l=0.5 nf=76 ad=88.16 as=88.16 pd=348.1 ps=359.2
* Cuts the tail while disabled, 31 mV drop at 760 uA; 5 um fingers to fit the tail's row
XMswt tail_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.3 ps=98.6

* Input pair
* gm 4.7 mS at 360 uA each at tt, so the OTA stays within its noise share at 85 C
* The pair's well is its own, tied to tail: with the wells on vdd, supply ripple moved the pair
* through its body and out rejected vdd by only 19 to 21 dB; on tail it rejects about 40 dB.
XMinn mir inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=116 as=116 pd=446.4 ps=456.4
XMinp stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=116 as=116 pd=446.4 ps=456.4

* Mirror load
* L of 1 um gives 30 mV less Vgs than 0.5 um at the same gm, for the pair's drain headroom at ff 85 C
* 224 um, twice the first width: with the pair's well on tail its Vsg no longer rises by the body
* effect, and the lower Vgs keeps the pair out of triode at ff 85 C (gain at 4 MHz 19.4 dB at 112 um).
XMmira mir mir mira_s vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1 nf=14 ad=32.48 as=37.12 pd=254.06 ps=290.32
XMmirb stage1 mir mirb_s vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1 nf=14 ad=32.48 as=37.12 pd=254.06 ps=290.32
* Degenerate each half, so the mirror's current noise falls
* The mirror runs in weak inversion, where a longer channel leaves its gm, and so its noise, as it
* is (2 um: 21.4 uV at ss 85 C, as with 1 um). About 20 Ohm of generic poly, 4 um wide and 1.65 um
* long, takes the input noise from 21.4 to about 20.5 uV. 50 Ohm gave 19.7 uV, but it lowered the
* mirror's pole, so the tail's supply ripple no longer cancelled at 10 MHz and the rejection read
* 30.7 dB at the sweep's points, before the band's 10 MHz end itself was read; 100 Ohm put the pair
* in triode at ff 85 C.
XRdega mira_s vss sky130_fd_pr__res_generic_po w=4 l=1.65
XRdegb mirb_s vss sky130_fd_pr__res_generic_po w=4 l=1.65

* Second stage, 560 uA
* 56 fingers, scaled with the tail so the driver keeps the mirror's Vgs
XMsrc2 out ibias src2_s vdd sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=56 ad=64.96 as=64.96 pd=256.5 ps=264.5
* Cuts the second stage while disabled, 31 mV drop at 560 uA
XMsw2 src2_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=67.0 ps=75.7
* Vgs equal to the mirror's at 560 uA for no systematic offset; its gm sets the second pole
XMdrv out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 nf=22 ad=31.9 as=31.9 pd=122.8 ps=132.8

* Miller compensation
* About 0.94 pF (21 x 21 um; 20 x 20 um left the OTA's own phase margin 0.08 deg above its 65 deg
* budget): 68.6 deg in its block bench and 70.1 deg in the whole circuit at ff -40 C, with the gain at
* 4 MHz still 19.8 to 20.1 dB
XCc comp out sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* Triode nulling resistor, 300 Ohm at tt and 200 to 1150 Ohm over the corners, zero in the left half-plane
* Its gate sits at vss and its own well at stage1, because an NMOS gated by vdd turns off at ss 1.62 V.
XMzero comp vss stage1 stage1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=105.8 ps=125.8

* Off clamp
* Holds the driver off, so out is high impedance while disabled
XMoff stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
