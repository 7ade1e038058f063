* ------------------------------------------------------------------------------
* dcm_clamp.spice  --  push-pull shunt clamp on the output
* ------------------------------------------------------------------------------

.subckt dcm_clamp vin vout vss ibias en allow_source allow_sink above_lower above_upper

* ------------------------------------------------------------------------------
* Mirror references
* ------------------------------------------------------------------------------
XMPD   ibias ibias vin  vin sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 10 uA diode, l=0.3 tracks the output over corners
XMPR   nref  ibias vin  vin sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 10 uA into the nmos diode
XMND   nref  nref  vss  vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.3  nf=1   ad=0.73 as=0.73 pd=5.58 ps=5.58    $ narrower diodes lose the ratio at slow

* The big mirrors are m copies of their diode's own finger. A single instance
* wider than the model bins (about 1000 um) finds no model, and 10 um fingers
* against the narrow diodes moved the ratio by a third over corners.

* ------------------------------------------------------------------------------
* Source branch
* ------------------------------------------------------------------------------
XMPO   psrc  ibias vin  vin sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=785 $ 6.2 to 9.8 mA over process, supply and temperature (clamp bench)
XMPS   vout  fireb psrc vin sky130_fd_pr__pfet_01v8 w=240  l=0.18 nf=20  ad=34.8 as=38.4 pd=7.0 ps=31.2  $ drops 0.5 (fast) to 0.8 V (slow); l=0.18 cuts the off leakage at fast from 1.5 uA to 10 nA

* ------------------------------------------------------------------------------
* Sink branch
* ------------------------------------------------------------------------------
XMNO   nsnk  nref  vss  vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.3  nf=1   ad=0.73 as=0.73 pd=5.58  ps=5.58  m=714 $ 6.3 to 9.4 mA over process, supply and temperature (clamp bench)
XMNS   vout  fire  nsnk vss sky130_fd_pr__nfet_01v8 w=100  l=0.15 nf=10  ad=14.5 as=16 pd=2.9  ps=13    $ 0.2 V at 8.8 mA, slow

* ------------------------------------------------------------------------------
* Gate kick cancellation
* ------------------------------------------------------------------------------
* The idle mirrors sit in triode, so their channel charge hits the mirror
* gates at every switch edge. An opposite edge through a small MIM cancels
* most of it. The opposite edges come from small inverters on the switch
* gates, so that they line up with the switch. Bottom plates sit on the
* quiet gates, with their 2 % parasitic.
XMK1   fire_lag_source fireb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives 0.23 pF
XMK2   fire_lag_source fireb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3   fire_lag_sink   fire  vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4   fire_lag_sink   fire  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCKP   fire_lag_source ibias sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8                                          $ 0.155 pF, matched to the source kick
XCKN   fire_lag_sink   nref  sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3                                        $ 0.26 pF, matched to the sink kick
CPKP   ibias vss   4f
CPKN   nref  vss   4f

* ------------------------------------------------------------------------------
* Source gating
* ------------------------------------------------------------------------------
* fireb low when en, allow_source and not above_lower
XMLI   lowb  above_lower vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLJ   lowb  above_lower vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA1   sg    en          vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA2   sg    allow_source vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA3   sg    lowb        vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA4   sg    en          sa1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMA5   sa1   allow_source sa2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMA6   sa2   lowb        vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMB1   sgd   sg          vin vin sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper toward the switch
XMB2   sgd   sg          vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3   fireb sgd         vin vin sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ 0.3 pF switch gate
XMB4   fireb sgd         vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Sink gating
* ------------------------------------------------------------------------------
* fire high when en, allow_sink and above_upper
XMC1   kg    en          vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC2   kg    allow_sink  vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC3   kg    above_upper vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC4   kg    en          ka1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMC5   ka1   allow_sink  ka2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMC6   ka2   above_upper vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMD1   fire  kg          vin vin sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ 0.15 pF switch gate
XMD2   fire  kg          vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWIB   ibias      vss 10f
CWNR   nref       vss 5f
CWFB   fireb      vss 10f
CWF    fire       vss 10f
CWLO   above_lower vss 20f
CWUP   above_upper vss 20f
CWEN   en         vss 20f
CWAS   allow_source vss 10f
CWAK   allow_sink vss 10f
CWPS   psrc       vss 20f
CWNS   nsnk       vss 20f

.ends dcm_clamp
