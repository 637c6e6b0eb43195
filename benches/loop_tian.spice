* Differential loop gain by Tian's double injection, for the copies listed in $loops
* Copy N breaks its loop at both OTA inputs with vzpN from inpN to sumnN (ac 1 180), vznN from
* innN to sumpN (ac 1), and izpN, iznN from ground into sumnN, sumpN (ac 0), where sumpN and
* sumnN are the network's side. Each copy leaves loop_margin_deg_N, loop_gain_low_db_N (at the
* first frequency) and the measures loop_ugf_hz_N and loop_phase_deg_N, and $voltage_plot names
* the plot of the voltage injection.

ac dec 40 1k 1g
set voltage_plot = $curplot

foreach loop $loops
  alter vzp$loop acmag=0
  alter vzn$loop acmag=0
  alter izp$loop acmag=1
  alter izp$loop acphase=180
  alter izn$loop acmag=1
end
ac dec 40 1k 1g

foreach loop $loops
  let tian_tv = -{$voltage_plot}.v(sump$loop)/{$voltage_plot}.v(inn$loop)
  let tian_iy = -i(vzn$loop)
  let tian_ti = (1-tian_iy)/tian_iy
  let tian_t = (tian_tv*tian_ti-1)/(tian_tv+tian_ti+2)
  let tian_mag = mag(tian_t)
  let tian_phase = 180/pi*cph(tian_t)
  meas ac loop_ugf_hz_$loop when tian_mag=1
  meas ac loop_phase_deg_$loop find tian_phase when tian_mag=1
  let loop_margin_deg_$loop = 180 + loop_phase_deg_$loop
  let loop_gain_low_db_$loop = db(tian_mag[0])
end
