* RING OSCILLATOR
* The phase lives on a unit circle (x, y) rather than in one integrator, so the state stays
* bounded over thousands of cycles and reltol does not erode it. NODE rises at y = 0 going up.
.subckt ring_osc_beh VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE EN NODE CLK VDD VSS
+ f0=6.0g bandref=22 bandstep=0.032 kvco=1.6g vmid=0.325 beta=0.3 weff=20.1p early=1
+ tedge=15p phase0=-0.25 hstep=0 cin=1f zero=0

* inputs
Cvbn VBN VSS {cin}
Cvbp VBP VSS {cin}
Cpulse PULSE VSS {cin}
Cen EN VSS {cin}
Bcode code 0 V = u(V(BAND0,VSS)-V(VDD,VSS)/2) + 2*u(V(BAND1,VSS)-V(VDD,VSS)/2)
+ + 4*u(V(BAND2,VSS)-V(VDD,VSS)/2) + 8*u(V(BAND3,VSS)-V(VDD,VSS)/2)
+ + 16*u(V(BAND4,VSS)-V(VDD,VSS)/2)
Bf f 0 V = 1e-9*max(f0*pow(1+bandstep, V(code)-bandref) + kvco*(V(VBN,VSS)-vmid), 0.1g)
Bw w 0 V = 2*pi*V(f)*(1 + (2*pi*V(f)*hstep*1e9)^2/12)
Brun run 0 V = min(time/10p, 1)*(0.5 + 0.5*tanh((V(EN,VSS) - V(VDD,VSS)/2)/0.02))
Bpulse strength 0 V = min(max(V(PULSE,VSS)/V(VDD,VSS), 0), 1)

* phase state, w in rad/ns
* The trapezoidal rule turns a rotation slow by (w*h)^2/12 at step h. Set hstep to the run's
* maximum step to pre-warp w, so the frequency does not depend on the step.
Bx 0 x I = 1p*1e9*(V(run)*(-(V(w) + V(kick))*V(y)) + 1*(1 - V(x)*V(x) - V(y)*V(y))*V(x)
+ + 50*(1 - V(run))*(cos(2*pi*phase0) - V(x)))
By 0 y I = 1p*1e9*(V(run)*((V(w) + V(kick))*V(x)) + 1*(1 - V(x)*V(x) - V(y)*V(y))*V(y)
+ + 50*(1 - V(run))*(sin(2*pi*phase0) - V(y)))
Cx x 0 1p
Cy y 0 1p
Brad radius 0 V = sqrt(V(x)*V(x) + V(y)*V(y) + 1e-6)

* injection pulls NODE rise onto the pulse centre, delayed by zero
* weff is the cosine-weighted pulse width. 20.1p gives one pulse of pulse_gen_beh a correction of
* beta at 6 GHz, measured with single pulses at 1 to 7 ps of error.
Bpull pull 0 V = (V(y)*cos(2*pi*f0*zero) + V(x)*sin(2*pi*f0*zero))/V(radius)
Bkick kick 0 V = -1e-9*beta/weff*V(strength)*V(pull)*(V(pull) < 0 ? 1 : early)

* outputs
Bnode nodeint VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh(V(y)/V(radius)/(tedge*2*pi*f0/2.197)))
Bclk clkint VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((0.866*V(x) - 0.5*V(y))/V(radius)/(tedge*2*pi*f0/2.197)))
Rnode nodeint NODE 100
Rclk clkint CLK 100
.ends ring_osc_beh

* PULSE GENERATOR
* Ideal lines terminated in Z0 give exact delays, so PREF sits at the pulse centre by
* construction when tdpref = tdpulse + tpulse/2. The edges are shaped from the REF slope, never
* by an RC at the output, because an RC pulse is not symmetric and moves the injection centroid.
.subckt pulse_gen_beh REF EN INJ VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS
+ tdpulse=10p tpulse=25p tdpref=22.5p vsoft=0.08 cin=1f

* inputs
* The width is a parameter here, so VBN, VBP and BAND only see their gate load.
Cref REF VSS {cin}
Cen EN VSS {cin}
Cinj INJ VSS {cin}
Cvbn VBN VSS {cin}
Cvbp VBP VSS {cin}
Cband0 BAND0 VSS {cin}
Cband1 BAND1 VSS {cin}
Cband2 BAND2 VSS {cin}
Cband3 BAND3 VSS {cin}
Cband4 BAND4 VSS {cin}
Bref refsrc VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((V(REF,VSS) - V(VDD,VSS)/2)/vsoft))

* delay lines
Tpulse refsrc VSS refon VSS Z0=1k TD={tdpulse}
Rpulse refon VSS 1k
Tclose refsrc VSS refoff VSS Z0=1k TD={tdpulse + tpulse}
Rclose refoff VSS 1k
Tpref refsrc VSS refpref VSS Z0=1k TD={tdpref}
Rpref refpref VSS 1k

* outputs
Bpulse pulseint VSS V = V(refon,VSS)*(1 - V(refoff,VSS)/V(VDD,VSS))
+ *(0.5 + 0.5*tanh((V(INJ,VSS) - V(VDD,VSS)/2)/0.02))
Bpref prefint VSS V = V(refpref,VSS)*(0.5 + 0.5*tanh((V(EN,VSS) - V(VDD,VSS)/2)/0.02))
Rpulse_out pulseint PULSE 100
Rpref_out prefint PREF 100
.ends pulse_gen_beh

* PHASE FREQUENCY DETECTOR
* Each flip-flop is a latch state set by a short edge pulse (a AND NOT a delayed), so both
* paths have the same set timing and the detector adds no offset of its own.
.subckt pfd_beh PREF NODE WIN EN UP UPB DN DNB VDD VSS
+ trst=30p tset=5p tedge=10p cin=1f

* matched gate pair
Cpref PREF VSS {cin}
Cnode NODE VSS {cin}
Cwin WIN VSS {cin}
Cen EN VSS {cin}
Bref refand 0 V = (0.5 + 0.5*tanh((V(PREF,VSS) - V(VDD,VSS)/2)/0.01))
+ *(0.5 + 0.5*tanh((V(EN,VSS) - V(VDD,VSS)/2)/0.01))
Bnode nodeand 0 V = (0.5 + 0.5*tanh((V(NODE,VSS) - V(VDD,VSS)/2)/0.01))
+ *(0.5 + 0.5*tanh((V(WIN,VSS) - V(VDD,VSS)/2)/0.01))
Tref refand 0 refdel 0 Z0=1k TD={tset}
Rref refdel 0 1k
Tnode nodeand 0 nodedel 0 Z0=1k TD={tset}
Rnode nodedel 0 1k

* flip-flop states, rates in 1/ps
* The last term holds both states at zero in the operating point, because the latch alone also
* has a solution at one.
Bup 0 upstate I = 1p*1e12*(2*V(refand)*(1 - V(refdel))*(1 - V(upstate))*(1 - V(reset))
+ - 2*V(reset)*V(upstate) + 0.2*V(upstate)*(1 - V(upstate))*(2*V(upstate) - 1)
+ - (1 - min(time/1p, 1))*V(upstate))
Bdn 0 dnstate I = 1p*1e12*(2*V(nodeand)*(1 - V(nodedel))*(1 - V(dnstate))*(1 - V(reset))
+ - 2*V(reset)*V(dnstate) + 0.2*V(dnstate)*(1 - V(dnstate))*(2*V(dnstate) - 1)
+ - (1 - min(time/1p, 1))*V(dnstate))
Cup upstate 0 1p
Cdn dnstate 0 1p

* reset path
Bboth both 0 V = (0.5 + 0.5*tanh((V(upstate) - 0.5)/0.05))*(0.5 + 0.5*tanh((V(dnstate) - 0.5)/0.05))
Treset both 0 reset 0 Z0=1k TD={trst}
Rreset reset 0 1k

* outputs
Bupo upint VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((V(upstate) - 0.5)/0.1))
Bupbo upbint VSS V = V(VDD,VSS)*(0.5 - 0.5*tanh((V(upstate) - 0.5)/0.1))
Bdno dnint VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((V(dnstate) - 0.5)/0.1))
Bdnbo dnbint VSS V = V(VDD,VSS)*(0.5 - 0.5*tanh((V(dnstate) - 0.5)/0.1))
Rupo upint UP 1k
Rupbo upbint UPB 1k
Rdno dnint DN 1k
Rdnbo dnbint DNB 1k
Cupo UP VSS {tedge/2.2/1k}
Cupbo UPB VSS {tedge/2.2/1k}
Cdno DN VSS {tedge/2.2/1k}
Cdnbo DNB VSS {tedge/2.2/1k}
.ends pfd_beh

* CHARGE PUMP
* icp=0 takes the pump current from the IREF node, whose diode is a resistor here.
.subckt charge_pump_beh UP UPB DN DNB IREF CPOUT VDD VSS
+ icp=0 rdiode=60k ileak=0 cin=1f
Cup UP VSS {cin}
Cupb UPB VSS {cin}
Cdn DN VSS {cin}
Cdnb DNB VSS {cin}
Rdiode IREF VSS {rdiode}
Bcurrent current 0 V = icp > 0 ? icp : V(IREF,VSS)/rdiode
Bsource VDD CPOUT I = V(current)*(0.5 - 0.5*tanh((V(UPB,VSS) - V(VDD,VSS)/2)/0.02))
+ *min(max((V(VDD,CPOUT) - 0.05)/0.1, 0), 1)
Bsink CPOUT VSS I = V(current)*(0.5 + 0.5*tanh((V(DN,VSS) - V(VDD,VSS)/2)/0.02))
+ *min(max((V(CPOUT,VSS) - 0.05)/0.1, 0), 1) + ileak
.ends charge_pump_beh

* LOOP FILTER
.subckt loop_filter_beh CPOUT VCTRL TRACK PRESET VPRE VSS
+ r1=11k c1=70p c2=5p ron=200 roff=1e12 vth=0.35
Btrack CPOUT VCTRL I = V(CPOUT,VCTRL)*((0.5 + 0.5*tanh((V(TRACK,VSS) - vth)/0.02))/ron + 1/roff)
Bpreset VPRE VCTRL I = V(VPRE,VCTRL)*((0.5 + 0.5*tanh((V(PRESET,VSS) - vth)/0.02))/ron + 1/roff)
Rfloat CPOUT VSS 1e12
R1 VCTRL zero {r1*rscale}
C1 zero VSS {c1*cscale}
C2 VCTRL VSS {c2*cscale}
.ends loop_filter_beh

* BIAS
* VBN follows VCTRL and VBP mirrors it from VDD. Pump current is 5 uA at N = 24 by ICP code,
* four times that while FAST is high.
.subckt bias_beh VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP IREF VPRE VDD VSS
+ iunit=5u vpre=0.325 rpre=10k cin=1f
Cvctrl VCTRL VSS {cin}
Bon on 0 V = 0.5 - 0.5*tanh((V(PD,VSS) - V(VDD,VSS)/2)/0.02)
Bcode code 0 V = u(V(ICP0,VSS)-V(VDD,VSS)/2) + 2*u(V(ICP1,VSS)-V(VDD,VSS)/2)
+ + 4*u(V(ICP2,VSS)-V(VDD,VSS)/2)
Bvbn vbnint VSS V = V(on)*V(VCTRL,VSS)
Bvbp vbpint VSS V = V(VDD,VSS) - V(on)*V(VCTRL,VSS)
Rvbn vbnint VBN 100
Rvbp vbpint VBP 100
Biref VDD IREF I = V(on)*iunit*(16 + 2*V(code))/24*(1 + 3*u(V(FAST,VSS)-V(VDD,VSS)/2))
+ *min(max((V(VDD,IREF) - 0.05)/0.1, 0), 1)
Bvpre vpreint VSS V = V(on)*vpre
Rvpre vpreint VPRE {rpre}
.ends bias_beh

* DIVIDE BY TWO
.subckt tspc_div2_beh CLK RSTN Q QB VDD VSS
+ tdelay=15p tedge=15p
.model adc_div2 adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model dac_div2 dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}
.model inv_div2 d_inverter rise_delay=1p fall_delay=1p
.model dff_div2 d_dff clk_delay={tdelay} set_delay={tdelay} reset_delay={tdelay}
+ rise_delay=1p fall_delay=1p ic=0
Aadc [CLK RSTN] [clkd rstnd] adc_div2
Arst rstnd rstd inv_div2
Aff qbd clkd NULL rstd qd qbd dff_div2
Adac [qd qbd] [qint qbint] dac_div2
Rq qint Q 100
Rqb qbint QB 100
.ends tspc_div2_beh

* COUNTER
* State counts 0 to N/2 - 1 on the rising edge of CLK. WIN is sampled on the falling edge of
* NODE from the last state and the first half of its CLK cycle, so it opens and closes while
* NODE is low and passes one NODE rise.
.subckt counter_beh CLK NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS
+ tdelay=15p tedge=15p
.model adc_count adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
.model dac_count dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}
.model inv_count d_inverter rise_delay=1p fall_delay=1p
.model and_count d_and rise_delay=1p fall_delay=1p
.model dff_count d_dff clk_delay={tdelay} set_delay={tdelay} reset_delay={tdelay}
+ rise_delay=1p fall_delay=1p ic=0
.model next0 d_lut rise_delay=1p fall_delay=1p table_values="10101010000000001010101000000000101010101000000010101010100000001010101010100000101010101010000010101010101010001010101010101000"
.model next1 d_lut rise_delay=1p fall_delay=1p table_values="01100110000000000110011000000000011001100000000001100110010000000110011001100000011001100110000001100110011000000110011001100100"
.model next2 d_lut rise_delay=1p fall_delay=1p table_values="00011110000000000001111000000000000111100000000000011110000000000001111000000000000111100001000000011110000110000001111000011100"
.model next3 d_lut rise_delay=1p fall_delay=1p table_values="00000000000000000000000100000000000000011000000000000001110000000000000111100000000000011111000000000001111110000000000111111100"
.model last d_lut rise_delay=1p fall_delay=1p table_values="00000001000000000000000010000000000000000100000000000000001000000000000000010000000000000000100000000000000001000000000000000010"
.model upper d_lut rise_delay=1p fall_delay=1p table_values="00001111111111110000111111111111000001111111111100000111111111110000001111111111000000111111111100000001111111110000000111111111"

* inputs
Aadc [CLK NSEL0 NSEL1 NSEL2 RSTN NODE] [clkd n0 n1 n2 rstnd noded] adc_count
Arst rstnd rstd inv_count
Anodeb noded nodebd inv_count

* state
Anext0 [c0 c1 c2 c3 n0 n1 n2] d0 next0
Anext1 [c0 c1 c2 c3 n0 n1 n2] d1 next1
Anext2 [c0 c1 c2 c3 n0 n1 n2] d2 next2
Anext3 [c0 c1 c2 c3 n0 n1 n2] d3 next3
Aff0 d0 clkd NULL rstd c0 nc0 dff_count
Aff1 d1 clkd NULL rstd c1 nc1 dff_count
Aff2 d2 clkd NULL rstd c2 nc2 dff_count
Aff3 d3 clkd NULL rstd c3 nc3 dff_count

* window
Alast [c0 c1 c2 c3 n0 n1 n2] tc last
Aopen [tc clkd] wind and_count
Awin wind nodebd NULL rstd wd nwd dff_count
Aupper [c0 c1 c2 c3 n0 n1 n2] divd upper

* outputs
Adac [wd divd c0 c1 c2] [winint divint s0int s1int s2int] dac_count
Rwin winint WIN 100
Rdiv divint DIVCLK 100
Rs0 s0int STATE0 100
Rs1 s1int STATE1 100
Rs2 s2int STATE2 100
.ends counter_beh

* OUTPUT BUFFER
* The delay is an RC and a threshold, not an ideal line, because a line fed from a clock that
* never rests fills the step control with breakpoints and stalls the run.
.subckt out_buffer_beh IN EN OUT VDD VSS
+ tdelay=20p vsoft=0.15 rout=100 cin=2f
Cin IN VSS {cin}
Cen EN VSS {cin}
Bin insrc VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((V(IN,VSS) - V(VDD,VSS)/2)/vsoft))
Rdelay insrc indel 1k
Cdelay indel VSS {tdelay/0.693/1k}
Bout outint VSS V = V(VDD,VSS)*(0.5 + 0.5*tanh((V(indel,VSS) - V(VDD,VSS)/2)/vsoft))
+ *(0.5 + 0.5*tanh((V(EN,VSS) - V(VDD,VSS)/2)/0.02))
Rout outint OUT {rout}
.ends out_buffer_beh
