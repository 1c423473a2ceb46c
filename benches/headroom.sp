headroom: OTA gain against output level in the static amplify phase
* ----------------------------------------------------------------------------
* headroom.sp   OTA gain from Vod = -1 V to +1 V
* ----------------------------------------------------------------------------

* The bench DC paths hold Vod at each level. The gain is read at 10 Hz from
* the OTA's own ports, with the summing nodes driven in series, so it holds
* on the extracted core. The 1 GOhm paths load the outputs by about 0.3 dB,
* which counts against the design.

.param vdd=1.8
.include amplify.inc

xcore   sump   sumn  outp  outn  outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

.control
foreach level -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  alterparam vod_dc = $level
  reset
  alter @vsump[acmag] = 0.5
  alter @vsumn[acmag] = 0.5
  alter @vsumn[acphase] = 180
  op
  let op_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
  let op_vod_error_mv = 1000*(v(outp) - v(outn) - $level)
  if abs(op_cm_mv) > 10 or abs(op_vod_error_mv) > 10
    echo "Error: the operating point at Vod = $level V is more than 10 mV off"
    print op_cm_mv op_vod_error_mv
  end
  ac lin 1 10 10
  let gain = mag(v(outp) - v(outn))/mag(v(sump) - v(sumn))
  let gain_db = real(db(gain))
  echo "gain at vod $level V"
  print gain_db
  if abs($level) > 0.99
    let gain_end_db = gain_db
    print gain_end_db
  end
  if abs($level) < 0.01
    let gain_mid_db = gain_db
    print gain_mid_db
  end
  destroy all
end
.endc
