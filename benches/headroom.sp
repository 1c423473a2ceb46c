headroom: OTA gain against output level in the static amplify phase
* ----------------------------------------------------------------------------
* headroom.sp   OTA gain from Vod = -1 V to +1 V
* ----------------------------------------------------------------------------

.param vdd=1.8
.include headroom.inc

* The model's fit takes the same sweep, so the steps are fine near the ends,
* where the gain falls fastest.

.control
let level = -1
while level < 1.001
  alterparam vod_dc = $&level
  reset
  alter @vsump[acmag] = 0.5
  alter @vsumn[acmag] = 0.5
  alter @vsumn[acphase] = 180
  op
  let op_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
  let op_vod_error_mv = 1000*(v(outp) - v(outn) - level)
  if abs(op_cm_mv) > 10 or abs(op_vod_error_mv) > 10
    echo "Error: the operating point at Vod = $&level V is more than 10 mV off"
    print op_cm_mv op_vod_error_mv
  end
  ac lin 1 10 10
  let gain = mag(v(outp) - v(outn))/mag(v(sump) - v(sumn))
  let gain_db = real(db(gain))
  let vod_level = level
  print vod_level gain_db
  if abs(level) > 0.999
    let gain_end_db = gain_db
    print gain_end_db
  end
  if abs(level) < 0.001
    let gain_mid_db = gain_db
    print gain_mid_db
  end
  destroy all
  let level = level + 0.0625
end
.endc
