trk_lever_noise: relative current noise of the stage's sink at mid-swing, today's stage and lever C
* SUPPLIES
Vdd vdd 0 {vdd}
* vctrl needs an AC value to serve as the noise input
Vctl vctrl 0 dc {0.48*vdd} ac 1
Vmid vmid 0 {0.48*vdd}

* TODAY'S STAGE (SINK)
Xb0  vctrl vbn0 vbp0 vdd 0 ring_bias
Xd0  vdd od0 vctrl vbn0 vbp0 0 0 0 0 vdd 0 ring_stage
Vd0  od0 0 {vdd/2}

* LEVER C (SINK), VTRK AT VMID
Xbc  vctrl vmid vmid vbnc vbpc vlnc vlpc vdd 0 ring_bias_trk
Xdc  vdd odc vctrl vbnc vbpc vlnc vlpc 0 0 0 0 vdd 0 ring_stage_trk
Vdc  odc 0 {vdd/2}

* SINK CURRENTS AS VOLTAGES
Hn0  hn0 0 Vd0 1
Hnc  hnc 0 Vdc 1
Rn0  hn0 0 1meg
Rnc  hnc 0 1meg
.control
set num_threads=1
op
let id0 = abs(i(vd0))
let idc = abs(i(vdc))
set id0v = "$&id0"
set idcv = "$&idc"

* noise1 (today) and noise3 (lever C): the density relative to the current, in ppm per root Hz,
* at 1 kHz, 100 kHz and 10 MHz (points 0, 20 and 40), and integrated from 10 kHz to 10 MHz
noise v(hn0) Vctl dec 10 1k 100meg
noise v(hnc) Vctl dec 10 1k 100meg
let fq = noise1.frequency
foreach n 1 3
  if $n = 1
    set lv = today
    let rel = 1e6*noise1.onoise_spectrum/$id0v
  else
    set lv = c
    let rel = 1e6*noise3.onoise_spectrum/$idcv
  end
  let d1k = rel[0]
  let d100k = rel[20]
  let d10m = rel[40]
  let pw = 0
  let k = 10
  while k < 40
    let pw = pw + 0.5*(rel[k]^2 + rel[k+1]^2)*(fq[k+1] - fq[k])
    let k = k + 1
  end
  let tot = sqrt(pw)
  echo "{$lv}_noise_1k_ppm = $&d1k"
  echo "{$lv}_noise_100k_ppm = $&d100k"
  echo "{$lv}_noise_10m_ppm = $&d10m"
  echo "{$lv}_noise_int_ppm = $&tot"
  if $n = 1
    set todayint = "$&tot"
  else
    let ratio = tot/$todayint
    echo "c_noise_int_ratio = $&ratio"
  end
end

* gain from vctrl, relative to the current, at 10 Hz and at 7 MHz
ac lin 1 10 10
let g0 = abs(v(hn0))
let gc = abs(v(hnc))
set g0slow = "$&g0"
set gcslow = "$&gc"
let r0 = g0/$id0v
let rc = gc/$idcv
echo "today_gain_per_v = $&r0"
echo "c_gain_per_v = $&rc"
ac lin 1 7meg 7meg
let k7 = (abs(v(hnc))/$gcslow)/(abs(v(hn0))/$g0slow)
let p7 = 180/pi*(cph(v(hnc)) - cph(v(hn0)))
echo "c_kvco_7m_ratio = $&k7"
echo "c_kvco_7m_deg = $&p7"
.endc
.end
