* ota_open_loop.sp   Open-loop response of one miller_ota into 5 pF
* ==============================================================================
* The output is fed back to the inverting input through 1 GOhm and held
* there by 1 F, which closes the loop at DC only, so the AC response from
* inp is the open-loop gain. 5 pF is the integrator's C_int seen at the
* output when the loop is open.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd    vdd    0      dc {vdd}
vinp   inp_src 0     dc {vref} ac 1
rinp   inp_src inp   1k
ibias  vdd    ib     {ibias}

x1     vdd    0      inp    inn    out    ib     miller_ota
cload  out    0      5p

rfb    out    inn    1g
cfb    inn    0      1

.control
op
let ota_offset_mv = (v(out) - v(inp)) * 1e3
echo ota_offset_mv = $&ota_offset_mv

ac dec 50 0.1 1g
let gain_db = db(v(out))
let phase_deg = 180 / pi * cph(v(out))
meas ac ota_dc_gain_db find gain_db at=1
meas ac ota_ugf_hz when gain_db=0 cross=1
meas ac ota_phase_ugf_deg find phase_deg at=$&ota_ugf_hz
let ota_pm_deg = 180 + ota_phase_ugf_deg
let ota_ugf_mhz = ota_ugf_hz / 1e6
echo ota_dc_gain_db = $&ota_dc_gain_db
echo ota_ugf_mhz = $&ota_ugf_mhz
echo ota_pm_deg = $&ota_pm_deg
.endc

.end
