Loop gain of integrator2's OTA in both phases, differential and common-mode loops

.param vdd=1.8
.include ../cells/integrator2.spice
.include next_stage.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.15*vdd}

* integrator1 output at rest
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

* clock phases held in DC, phase 1 while phasectl is 1
vphasectl phasectl 0 1
bp1 p1 0 v = v(vdd)*v(phasectl)
bp1b p1b 0 v = v(vdd)*(1-v(phasectl))
bp2 p2 0 v = v(vdd)*(1-v(phasectl))
bp2b p2b 0 v = v(vdd)*v(phasectl)

* Integrator2 with Tian's probes at its OTA outputs, which open the
* differential and common-mode loops alike. Four copies run side by side, one
* for each probe (voltage and current, differential and common mode), so that
* one .ac per phase gives both loops.
.subckt probed inp inn p1 p1b p2 p2b vcm vcmi vdd vss vac=0 iac=0 angle=0
ibias vdd ibias 10u
xnetwork inp inn outp outn sump sumn cmfb cmref p1 p1b p1 p2 p2b p2 vcm vcmi vdd vss integrator2_network
xota sump sumn otap otan cmfb cmref ibias vdd vss ota_folded_wired
vprobep probep otap dc 0 ac {vac} 0
vproben proben otan dc 0 ac {vac} {angle}
vforwardp probep outp 0
vforwardn proben outn 0
iprobep vss probep dc 0 ac {iac} 0
iproben vss proben dc 0 ac {iac} {angle}

* next stage, 2 pF per side taken in phase 2
xstage outp outn nextp nextn p2 vcm vdd vss next_stage

* integrator1's Cfb branch, cross-wired and taken in phase 1
xloadsamplep outp loadn p1 p1b vdd vss switch_boot
xloadsamplen outn loadp p1 p1b vdd vss switch_boot
xloadresetp vcm loadp p2 p2b vdd vss switch_boot
xloadresetn vcm loadn p2 p2b vdd vss switch_boot
xloadcp1 loadrightp loadp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadcp2 loadrightp loadp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadcp3 loadrightp loadp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadcn1 loadrightn loadn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadcn2 loadrightn loadn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadcn3 loadrightn loadn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadgroundp loadrightp p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadgroundn loadrightn p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtransferp loadrightp p2 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadtransfern loadrightn p2 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp loadp vss 65f
cloadn loadn vss 65f

* DC levels of the capacitor-only nodes, bench only
* Each node is held through 1 Gohm to a servo that settles it where the clocked
* circuit would: the summing nodes' common mode at vcmi, and the CMFB node where
* the output common mode sits at vcm. A fixed level would leave the output
* common mode to the open loop's gain. The servo gain of 100 keeps junction
* leakage through the 1 Gohm (about 80 pA at 125 C) from moving a level by
* 80 mV, and the 1 F keeps each servo out of the .ac.
bservosum servosum vss v = v(vcmi) - 100*((v(sump)+v(sumn))/2 - v(vcmi))
rfiltersum servosum holdsum 1
cfiltersum holdsum vss 1
rholdsump sump holdsum 1g
rholdsumn sumn holdsum 1g
bservocmfb servocmfb vss v = v(cmref) + 100*((v(outp)+v(outn))/2 - v(vcm))
rfiltercmfb servocmfb holdcmfb 1
cfiltercmfb holdcmfb vss 1
rholdcmfb cmfb holdcmfb 1g

* bootstrapped gates held at v(a) + vdd, where a switch that is off pulls its own gate down
bholdinp holdinp vss v = v(inp) + v(vdd)
bholdinn holdinn vss v = v(inn) + v(vdd)
bholdvcm holdvcm vss v = v(vcm) + v(vdd)
bholdoutp holdoutp vss v = v(outp) + v(vdd)
bholdoutn holdoutn vss v = v(outn) + v(vdd)
rholdsample_inp xnetwork.xsample_inp.gate holdinp 1g
rholdsample_inn xnetwork.xsample_inn.gate holdinn 1g
rholdsample_outn xnetwork.xsample_outn.gate holdoutn 1g
rholdsample_outp xnetwork.xsample_outp.gate holdoutp 1g
rholdreset_gate xnetwork.reset_gate holdvcm 1g
rholdrefresh_out_p xnetwork.xrefresh_out_p.gate holdoutp 1g
rholdrefresh_out_n xnetwork.xrefresh_out_n.gate holdoutn 1g
rholdstagesamplep xstage.xsamplep.gate holdoutp 1g
rholdstagesamplen xstage.xsamplen.gate holdoutn 1g
rholdstagereset_gate xstage.reset_gate holdvcm 1g
rholdloadsamplep xloadsamplep.gate holdoutp 1g
rholdloadsamplen xloadsamplen.gate holdoutn 1g
rholdloadresetp xloadresetp.gate holdvcm 1g
rholdloadresetn xloadresetn.gate holdvcm 1g
.ends probed

xdv inp inn p1 p1b p2 p2b vcm vcmi vdd 0 probed vac=0.5 angle=180
xdi inp inn p1 p1b p2 p2b vcm vcmi vdd 0 probed iac=0.5 angle=180
xcv inp inn p1 p1b p2 p2b vcm vcmi vdd 0 probed vac=0.5
xci inp inn p1 p1b p2 p2b vcm vcmi vdd 0 probed iac=0.5

.control
set num_threads=1
set healthy = 1
let results = vector(12)
foreach phase 1 2
  if $phase eq 1
    alter vphasectl dc = 1
  else
    alter vphasectl dc = 0
  end

  * operating point
  op
  let out_cm_mv = 1000*((v(xdv.outp)+v(xdv.outn))/2 - v(vcm))
  let out_diff_mv = 1000*(v(xdv.outp)-v(xdv.outn))
  let sum_cm_mv = 1000*((v(xdv.sump)+v(xdv.sumn))/2 - v(vcmi))
  let cmfb_v = v(xdv.cmfb)
  let cmref_v = v(xdv.cmref)
  echo "phase $phase, operating point"
  print out_cm_mv out_diff_mv sum_cm_mv cmfb_v cmref_v
  if abs(out_cm_mv) gt 50
    echo "error: output common mode is $&out_cm_mv mV from vcm in phase $phase"
    set healthy = 0
  end

  * Tian: T = (Tv Ti - 1)/(Tv + Ti + 2), with a unit injection
  ac dec 40 1k 1g
  let tvd = -(v(xdv.otap) - v(xdv.otan))/(v(xdv.outp) - v(xdv.outn))
  let forwardd = i(v.xdi.vforwardp) - i(v.xdi.vforwardn)
  let tid = (1 - forwardd)/forwardd
  let tvc = -(v(xcv.otap) + v(xcv.otan))/(v(xcv.outp) + v(xcv.outn))
  let forwardc = i(v.xci.vforwardp) + i(v.xci.vforwardn)
  let tic = (1 - forwardc)/forwardc
  let loopd = (tvd*tid - 1)/(tvd + tid + 2)
  let loopc = (tvc*tic - 1)/(tvc + tic + 2)

  * least margin over every 0 dB crossing
  let logf = log10(real(frequency))
  let points = length(logf)
  foreach mode 0 1
    if $mode eq 0
      let mag = db(loopd)
      let ph = 180*cph(loopd)/pi
    else
      let mag = db(loopc)
      let ph = 180*cph(loopc)/pi
    end
    let worst = 1e3
    let fcross = 0
    let crossings = 0
    let k = 1
    while k lt points
      if (mag[k-1] gt 0 and mag[k] le 0) or (mag[k-1] le 0 and mag[k] gt 0)
        let share = mag[k-1]/(mag[k-1] - mag[k])
        let margin = 180 + ph[k-1] + share*(ph[k] - ph[k-1])
        let fcross = 10^(logf[k-1] + share*(logf[k] - logf[k-1]))
        let crossings = crossings + 1
        if margin lt worst
          let worst = margin
        end
      end
      let k = k + 1
    end
    if crossings eq 0
      echo "error: loop $mode never crosses 0 dB in phase $phase"
      set healthy = 0
    end
    * A right loop starts between 0 and the dominant pole's -90 deg at 1 kHz; a wrong sign adds 180.
    let startphase = ph[0]
    if startphase gt 45 or startphase lt -135
      echo "error: loop $mode starts at $&startphase degrees in phase $phase, the probe has the wrong sign"
      set healthy = 0
    end
    let slot = 6*($phase - 1) + 3*$mode
    let results[slot] = worst
    let results[slot+1] = fcross
    let results[slot+2] = mag[0]
  end
end

let pm_phase1_deg = results[0]
let ugf_phase1_mhz = results[1]/1e6
let loop_gain_phase1_db = results[2]
let cm_pm_phase1_deg = results[3]
let cm_ugf_phase1_mhz = results[4]/1e6
let pm_phase2_deg = results[6]
let ugf_phase2_mhz = results[7]/1e6
let loop_gain_phase2_db = results[8]
let cm_pm_phase2_deg = results[9]
let cm_ugf_phase2_mhz = results[10]/1e6
print pm_phase1_deg ugf_phase1_mhz loop_gain_phase1_db cm_pm_phase1_deg cm_ugf_phase1_mhz
print pm_phase2_deg ugf_phase2_mhz loop_gain_phase2_db cm_pm_phase2_deg cm_ugf_phase2_mhz
if $healthy eq 1
  let pm_deg = results[0]
  if results[6] lt pm_deg
    let pm_deg = results[6]
  end
  let cm_pm_deg = results[3]
  if results[9] lt cm_pm_deg
    let cm_pm_deg = results[9]
  end
  print pm_deg cm_pm_deg
else
  echo "error: no phase margin printed, see the lines above"
end
.endc
.end
