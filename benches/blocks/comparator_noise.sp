* comparator input-referred noise, an estimate from .noise on a held state
* ------------------------------------------------------------------------------
* comparator_noise.sp  --  input-referred noise of the integrating first stage
* ------------------------------------------------------------------------------
* Hand run from this folder (ngspice -b comparator_noise.sp). For another corner
* swap the library section and the temperature, set vdd (slow: ss, -40 C,
* 1.71 V; fast: ff, 85 C, 1.89 V) and trip (comparator_trim.sp: -1.05 mV ss,
* -1.20 mV tt, -1.29 mV ff). klu is left out, because it breaks .noise.
*
* ngspice's devices are silent in a transient, so the figure is an estimate. A
* clocked copy gives the integration time T_int, from the comparator clock
* through vdd/2 to the first of xa and xb through 0.9 vdd, and the common mode
* of dip and din halfway. A held copy sits in evaluation at that point, and
* .noise runs from vd to v(dip,din) over 1 kHz to B_n = 1 / (2 T_int), the
* noise bandwidth of an ideal integrator over T_int. inoise_total is then the
* input-referred rms noise.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vcm=0.7
.param trip=-1.20m
.param overdrive=2m
.include ../../ip/dcm_clock_buffer.spice
.include ../../ip/dcm_comparator.spice
.include ../../ip/dcm_bias.spice

* ------------------------------------------------------------------------------
* Supply and constant-gm bias, as in the core
* ------------------------------------------------------------------------------
* The held copy takes ibias0 and the clocked copy ibias1; ibias2 and the clamp
* output feed diodes like their loads in the core. XR1 (res_high_po) sets the
* current; its noise is checked in the contributions below.
vsupply  vin 0 dc {vdd}
xbias    vin 0 ibias_n ibias_t ibias_2 ibias_3 dcm_bias
XML2     ibias_2 ibias_2 vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ third comparator diode
XML3     ibias_3 ibias_3 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clamp diode
.nodeset v(xbias.ng)=0.6 v(xbias.kick)=0

* code 16, operation
vcal     cal   0 dc 0
vtrim4   trim4 0 dc {vdd}
vtrim3   trim3 0 dc 0
vtrim2   trim2 0 dc 0
vtrim1   trim1 0 dc 0
vtrim0   trim0 0 dc 0

* ------------------------------------------------------------------------------
* Clocked copy, for the integration time only
* ------------------------------------------------------------------------------
* Clocked as in comparator_delay.sp: master clock through the buffer, the
* core's wire on clk_cmp, 2 mV past the code-16 trip point.
vclk_src clk_src 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rclk     clk_src clk 50
xclock   vin 0 clk clk_ctrl clk_cmp dcm_clock_buffer
cw_cmp   clk_cmp  0 60f
cw_ctl   clk_ctrl 0 10f
vref_t   ref_t 0 dc {vcm}
vinp_t   inp_t 0 pulse({vcm+trip-overdrive} {vcm+trip+overdrive} 2.2n 50p 50p 9.95n 20n)
xtime    vin 0 clk_cmp inp_t ref_t cal trim4 trim3 trim2 trim1 trim0 ibias_t out_t dcm_comparator
cout_t   out_t 0 147f                                                   $ target's wire and controller pins
.ic v(out_t)=0 v(xtime.outq)={vdd}

* ------------------------------------------------------------------------------
* Held copy, linearised in its integrating state
* ------------------------------------------------------------------------------
* CLK stands high (evaluation) and both inputs sit at vcm, split by vd through
* noiseless controlled sources, so the figure is the comparator's own noise.
* The integrating state is held thus: the regenerative nodes xa, xb, outa and
* outb are forced to vdd, where they stay until the second stage fires, which
* breaks the latch's feedback; dip and din, which in evaluation have no path
* to ground and would charge to VIN, are held at the mid-integration common
* mode by ideal inductors to a source. An inductor is noiseless, a short at dc
* and open at the noise frequencies, so dip and din integrate the pair's
* current on their own capacitance and output conductance, as in evaluation.
* The inductors are 1 pH (a plain short) in the transient and 1 kH for .noise.
vclk_n   clk_n 0 dc {vdd}
vcm      cm 0 dc {vcm}
vd       vd 0 dc 0 ac 1
einp     inp_n cm vd 0  0.5
eref     ref_n cm vd 0 -0.5
xnoise   vin 0 clk_n inp_n ref_n cal trim4 trim3 trim2 trim1 trim0 ibias_n out_n dcm_comparator
cout_n   out_n 0 40f
vhold    hold 0 dc 0.3
lhp      xnoise.dip hold 1p
lhn      xnoise.din hold 1p
vfxa     xnoise.xa   vin dc 0
vfxb     xnoise.xb   vin dc 0
vfoa     xnoise.outa vin dc 0
vfob     xnoise.outb vin dc 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
* vectors made before the first analysis live in the constant plot and
* survive destroy all
let kt_int_ps = 0
let kbn_mhz = 0
let khold = 0
let kbn = 0
save v(clk_src) v(out_t) v(clk_cmp) v(xtime.dip) v(xtime.din) v(xtime.xa) v(xtime.xb) v(vin)
tran 2p 30n
meas tran supply_level find v(vin) at=1n
let half = supply_level/2
let fire = 0.9*supply_level
* the decision at the falling master edge at 26.05 ns, as in comparator_delay.sp
meas tran t_clk when v(clk_cmp)=$&half rise=1 td=25n
meas tran t_xa  when v(xtime.xa)=$&fire fall=1 td=25n
meas tran t_xb  when v(xtime.xb)=$&fire fall=1 td=25n
meas tran decision trig v(clk_src) val=$&half fall=1 td=25n targ v(out_t) val=$&half rise=1 td=25n
let decision_ns = decision*1e9
echo "decision_ns = $&decision_ns (master edge to output, cf. target_rise_ns of comparator_delay.sp)"
let t_end = (t_xa + t_xb - abs(t_xa - t_xb))/2
let t_int = t_end - t_clk
let t_mid = t_clk + t_int/2
meas tran dip_mid find v(xtime.dip) at=$&t_mid
meas tran din_mid find v(xtime.din) at=$&t_mid
let hold_level = (dip_mid + din_mid)/2
let t_int_ps = t_int*1e12
let bn = 1/(2*t_int)
let bn_mhz = bn/1e6
echo "t_int_ps = $&t_int_ps"
echo "noise_bandwidth_mhz = $&bn_mhz"
echo "hold_v = $&hold_level"
let kt_int_ps = t_int_ps
let kbn_mhz = bn_mhz
let khold = hold_level
let kbn = bn
destroy all
* back to saving everything, which .noise needs
delete all

alter vhold dc = $&khold
alter lhp = 1e3
alter lhn = 1e3
op
let id_pair = @m.xnoise.xmp1.msky130_fd_pr__pfet_01v8[id]
let gm_pair_us = 1e6*@m.xnoise.xmp1.msky130_fd_pr__pfet_01v8[gm]
let ib_ua = 1e6*@m.xnoise.xmbt.msky130_fd_pr__pfet_01v8[id]
let op_dip = v(xnoise.dip)
let op_din = v(xnoise.din)
let op_tail = v(xnoise.tail)
echo "op: dip = $&op_dip  din = $&op_din  tail = $&op_tail"
echo "op: tail_ua = $&ib_ua  gm_pair_us = $&gm_pair_us"

* 1 kHz to B_n, one summary point so that noise2 keeps every generator's share
noise v(xnoise.dip,xnoise.din) vd dec 20 1k $&kbn 1
setplot noise1
let npts = length(frequency)
let gain_1k = onoise_spectrum[0]/inoise_spectrum[0]
let gain_bn = onoise_spectrum[npts-1]/inoise_spectrum[npts-1]
let density_nv = 1e9*inoise_spectrum[npts-1]
echo "input noise density at B_n, nV/rtHz = $&density_nv"
echo "gain |v(dip,din)/vd| at 1 kHz = $&gain_1k, at B_n = $&gain_bn"
setplot noise2
let noise_uv_rms = 1e6*inoise_total
let onoise_mv_rms = 1e3*onoise_total
let gain = onoise_total/inoise_total
echo "t_int_ps = $&kt_int_ps  noise_bandwidth_mhz = $&kbn_mhz  hold_v = $&khold"
echo "onoise_mv_rms = $&onoise_mv_rms"
echo "gain = $&gain"
echo "estimate from .noise on a held integrating state, not a transient:"
echo "noise_uv_rms = $&noise_uv_rms"
* shares, in V rms referred to the input over the same band ("print all" in
* this plot lists every generator); poly_xr1 is the bias's res_high_po XR1,
* which must come out nonzero if the poly resistors make noise
let share_pair_uv   = 1e6*sqrt(inoise_total.m.xnoise.xmp1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmp2.msky130_fd_pr__pfet_01v8^2)
let share_flicker_uv = 1e6*sqrt(inoise_total.m.xnoise.xmp1.msky130_fd_pr__pfet_01v8.1overf^2 + inoise_total.m.xnoise.xmp2.msky130_fd_pr__pfet_01v8.1overf^2)
let share_gates_uv  = 1e6*sqrt(inoise_total.m.xnoise.xmsin.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xnoise.xmsdn.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xnoise.xmsip.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmsdp.msky130_fd_pr__pfet_01v8^2)
let share_trim_uv   = 1e6*sqrt(inoise_total.m.xnoise.xmw4n.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmw3p.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmw2p.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmw1p.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmw0p.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmu4.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmu3.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmu2.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmu1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xnoise.xmu0.msky130_fd_pr__pfet_01v8^2)
let share_tail_uv   = 1e6*inoise_total.m.xnoise.xmbt.msky130_fd_pr__pfet_01v8
let poly_xr1_uv     = 1e6*sqrt(inoise_total_r.xbias.xr1.rbody^2 + inoise_total_r.xbias.xr1.rhead^2)
let poly_xr1_out_uv = 1e6*sqrt(onoise_total_r.xbias.xr1.rbody^2 + onoise_total_r.xbias.xr1.rhead^2)
echo "share_pair_uv = $&share_pair_uv (of it flicker $&share_flicker_uv)"
echo "share_signal_gates_uv = $&share_gates_uv"
echo "share_trim_dac_uv = $&share_trim_uv"
echo "share_tail_uv = $&share_tail_uv"
echo "poly_xr1_uv = $&poly_xr1_uv (at the output $&poly_xr1_out_uv uV; nonzero: the poly resistor makes noise)"
rusage all
.endc
.end
