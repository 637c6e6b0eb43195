* Return ratio of the OTA's common-mode loop, for the networks listed in $networks
* The CMFB capacitors and the sink gates meet on cmfb inside the OTA, so the loop has no wire to
* cut outside the cell. We reduce it to the two-port between cmfb (c) and the output common mode
* (o) instead. Copy dN drives cmfbdN through dc_fixture_cm_drive in xfixdN with no current into
* the outputs, which gives A = vo/vc and the admittance into cmfb. Copy oN feeds 0.5 A into each
* output, which gives the divider beta = vc/vo. These fix the admittance matrix Y, and taking
* the c-o coupling as passive (Yoc less Yco) leaves the sinks' transconductance, whose return
* ratio is T = -Yco (Yoc - Yco) / (Ycc Yoo - Yco^2).
* Results per network: the vectors cm_margin_deg_N and cm_gain_low_db_N (at the first
* frequency), and the measures cm_ugf_hz_N and cm_phase_deg_N at the first unity crossing.

ac dec 40 1k 1g

foreach network $networks
  let cm_gain_c = ((v(outpd$network)+v(outnd$network))/2)/v(cmfbd$network)
  let cm_admittance_c = i(v.xfixd{$network}.vmeter)/v(cmfbd$network)
  let cm_vo = (v(outpo$network)+v(outno$network))/2
  let cm_beta = v(cmfbo$network)/cm_vo
  let cm_yoo = 1/(cm_vo*(1-cm_gain_c*cm_beta))
  let cm_yoc = -cm_gain_c*cm_yoo
  let cm_ycc = cm_admittance_c/(1-cm_beta*cm_gain_c)
  let cm_yco = -cm_beta*cm_ycc
  let cm_t = -cm_yco*(cm_yoc-cm_yco)/(cm_ycc*cm_yoo-cm_yco*cm_yco)
  let cm_mag = mag(cm_t)
  let cm_phase = 180/pi*cph(cm_t)
  meas ac cm_ugf_hz_$network when cm_mag=1
  meas ac cm_phase_deg_$network find cm_phase when cm_mag=1
  let cm_margin_deg_$network = 180 + cm_phase_deg_$network
  let cm_gain_low_db_$network = db(cm_mag[0])
end
