Operating point of ota_folded in integrator1 at rest, held in each phase as in the loop bench

.param vdd=1.8
.include ../cells/integrator1.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.15*vdd}
ibias vdd ibias 10u

* prefilter output and integrator2 output, both at rest
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vfbp fbp 0 {vdd/2}
vfbn fbn 0 {vdd/2}

* clock phases held in DC, phase 1 while phasectl is 1
vphasectl phasectl 0 1
bp1 p1 0 v = v(vdd)*v(phasectl)
bp1b p1b 0 v = v(vdd)*(1-v(phasectl))
bp2 p2 0 v = v(vdd)*(1-v(phasectl))
bp2b p2b 0 v = v(vdd)*v(phasectl)

xdut inp inn fbp fbn outp outn p1 p1b p1 p1b p2 p2b p2 p2b vcm vcmi ibias vdd 0 integrator1

* DC levels of the capacitor-only nodes, bench only, servoed as in loop_integrator1
bservosum servosum 0 v = v(vcmi) - 100*((v(xdut.sump)+v(xdut.sumn))/2 - v(vcmi))
rfiltersum servosum holdsum 1
cfiltersum holdsum 0 1
rholdsump xdut.sump holdsum 1g
rholdsumn xdut.sumn holdsum 1g
bservocmfb servocmfb 0 v = v(xdut.cmref) + 100*((v(outp)+v(outn))/2 - v(vcm))
rfiltercmfb servocmfb holdcmfb 1
cfiltercmfb holdcmfb 0 1
rholdcmfb xdut.cmfb holdcmfb 1g

* bootstrapped gates held at v(a) + vdd, where a switch that is off pulls its own gate down
bholdinp holdinp 0 v = v(inp) + v(vdd)
bholdinn holdinn 0 v = v(inn) + v(vdd)
bholdfbn holdfbn 0 v = v(fbn) + v(vdd)
bholdfbp holdfbp 0 v = v(fbp) + v(vdd)
bholdvcm holdvcm 0 v = v(vcm) + v(vdd)
bholdoutp holdoutp 0 v = v(outp) + v(vdd)
bholdoutn holdoutn 0 v = v(outn) + v(vdd)
rholdsample_inp xdut.xnetwork.xsample_inp.gate holdinp 1g
rholdsample_inn xdut.xnetwork.xsample_inn.gate holdinn 1g
rholdsample_fbn xdut.xnetwork.xsample_fbn.gate holdfbn 1g
rholdsample_fbp xdut.xnetwork.xsample_fbp.gate holdfbp 1g
rholdreset_gate xdut.xnetwork.reset_gate holdvcm 1g
rholdrefresh_gate xdut.xnetwork.refresh_gate holdvcm 1g
rholdrefresh_out_p xdut.xnetwork.xrefresh_out_p.gate holdoutp 1g
rholdrefresh_out_n xdut.xnetwork.xrefresh_out_n.gate holdoutn 1g

.control
set num_threads=1
* The two devices that set the cascode levels work as resistors, at or below
* the edge of saturation, and are left out of the least margin.
set saturated_pfets = ( input_p input_n tail pcas_p pcas_n load_p load_n diode_pc diode_p source_nc replica_pc )
set saturated_nfets = ( sink_p sink_n ncas_p ncas_n diode mirror_p replica_nc sink_pc )
set resistor_pfets = ( triode_pc )
set resistor_nfets = ( triode_nc )
let least = vector(2)
foreach phase 1 2
  if $phase eq 1
    alter vphasectl dc = 1
  else
    alter vphasectl dc = 0
  end
  op
  let out_cm_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
  let sum_cm_mv = 1000*((v(xdut.sump)+v(xdut.sumn))/2 - v(vcmi))
  let supply_ua = -1e6*i(vdd)
  echo "phase $phase"
  print out_cm_mv sum_cm_mv supply_ua
  let worst = 1e3

  * saturated PMOS
  foreach dev $saturated_pfets
    let vgs = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vgs])
    let vds = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let vth = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vth])
    let margin = vds - vdsat
    if $phase eq 1
      echo "{$dev}_vgs_mv = $&vgs"
      echo "{$dev}_vds_mv = $&vds"
      echo "{$dev}_vdsat_mv = $&vdsat"
      echo "{$dev}_vth_mv = $&vth"
      echo "{$dev}_margin_mv = $&margin"
    end
    if margin lt worst
      let worst = margin
    end
  end

  * saturated NMOS
  foreach dev $saturated_nfets
    let vgs = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vgs])
    let vds = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let vth = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vth])
    let margin = vds - vdsat
    if $phase eq 1
      echo "{$dev}_vgs_mv = $&vgs"
      echo "{$dev}_vds_mv = $&vds"
      echo "{$dev}_vdsat_mv = $&vdsat"
      echo "{$dev}_vth_mv = $&vth"
      echo "{$dev}_margin_mv = $&margin"
    end
    if margin lt worst
      let worst = margin
    end
  end

  * PMOS resistor
  foreach dev $resistor_pfets
    let vgs = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vgs])
    let vds = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let vth = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vth])
    let margin = vds - vdsat
    if $phase eq 1
      echo "{$dev}_vgs_mv = $&vgs"
      echo "{$dev}_vds_mv = $&vds"
      echo "{$dev}_vdsat_mv = $&vdsat"
      echo "{$dev}_vth_mv = $&vth"
      echo "{$dev}_margin_mv = $&margin"
    end
  end

  * NMOS resistor
  foreach dev $resistor_nfets
    let vgs = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vgs])
    let vds = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let vth = 1000*abs(@m.xdut.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vth])
    let margin = vds - vdsat
    if $phase eq 1
      echo "{$dev}_vgs_mv = $&vgs"
      echo "{$dev}_vds_mv = $&vds"
      echo "{$dev}_vdsat_mv = $&vdsat"
      echo "{$dev}_vth_mv = $&vth"
      echo "{$dev}_margin_mv = $&margin"
    end
  end

  let least[$phase - 1] = worst
end

let least_phase1_mv = least[0]
let least_phase2_mv = least[1]
print least_phase1_mv least_phase2_mv
let min_margin_mv = least[0]
if least[1] lt min_margin_mv
  let min_margin_mv = least[1]
end
print min_margin_mv
.endc
.end
