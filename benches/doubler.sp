etagear_dbl rails under pulsed gate-charge load and at idle
* ----------------------------------------------------------------------------
* doubler.sp   vdbl and vtri under pulsed load, idle current
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}
.ic v(vdbl)={vdd} v(vtri)={vdd} v(xdbl.vlo)=1.0 v(xdbl.top_a)=1.0 v(xdbl.top_b)={vdd + 1.0}
.ic v(xdbl.top_c)={vdd + 1.0} v(xdbl.top_d)={vdd + 1.0}

* ----------------------------------------------------------------------------
* Supplies and pump
* ----------------------------------------------------------------------------
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      1
vvout   vout_src 0        1.0
rvout   vout_src vout     1
cvout   vout     0        5n
ven     en_src   0        {vdd}
ren     en_src   en       1k
vboost  boost_src 0       0
rboost  boost_src boost   1k

* pump toggles at 18 MHz, one edge a pulse
vpump   pump_src 0        pulse(0 {vdd} 10n 200p 200p 55.4n 111.1n)
rpump   pump_src pump     50

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 5 pC from vdbl and 2 pC from vtri in 1 ns after each pump edge, the gate
* charge of one pulse.
idbl    vdbl     0        pulse(0 5m 10.3n 100p 100p 0.9n 55.55n)
itri    vtri     0        pulse(0 2m 10.3n 100p 100p 0.9n 55.55n)

xdbl vout vdbl vtri pump en boost vdd 0 etagear_dbl

.control
set num_threads=1
save v(vdbl) v(vtri) i(vsup) i(vvout)

* ----------------------------------------------------------------------------
* Pumped, last 1 us of 3 us
* ----------------------------------------------------------------------------
tran 200p 3u
let dbl = -1
let tri = -1
let swing = -1
let qvdd = 1
let qvout = 1
meas tran dbl avg v(vdbl) from=2u to=3u
meas tran tri avg v(vtri) from=2u to=3u
meas tran swing pp v(vdbl) from=2u to=3u
meas tran qvdd integ i(vsup) from=2u to=3u
meas tran qvout integ i(vvout) from=2u to=3u
if dbl > 0
  echo "vdbl_v = $&dbl"
end
if tri > 0
  echo "vtri_v = $&tri"
end
if swing ge 0
  echo "vdbl_droop_v = $&swing"
end
if qvdd < 0
  let i_vdd_ua = -qvdd / 1u * 1e6
  echo "i_vdd_ua = $&i_vdd_ua"
end
if qvout < 0
  let i_vout_ua = -qvout / 1u * 1e6
  echo "i_vout_ua = $&i_vout_ua"
end
if qvdd < 0
  if qvout < 0
    if dbl > 0
      if tri > 0
        let delivered = (5p * dbl + 2p * tri) * 18e6
        let drawn = -qvdd / 1u * vddc - qvout / 1u * 1.0
        let overhead_pct = (drawn / delivered - 1) * 100
        echo "overhead_pct = $&overhead_pct"
      end
    end
  end
end
destroy all

* ----------------------------------------------------------------------------
* Idle, pump held low and no load
* ----------------------------------------------------------------------------
alter @vpump[pulse] = [ 0 0 10n 200p 200p 55.4n 111.1n ]
alter @idbl[pulse] = [ 0 0 10.3n 100p 100p 0.9n 55.55n ]
alter @itri[pulse] = [ 0 0 10.3n 100p 100p 0.9n 55.55n ]
tran 1n 2u
let qidle_vdd = 1
let qidle_vout = 1
meas tran qidle_vdd integ i(vsup) from=1u to=2u
meas tran qidle_vout integ i(vvout) from=1u to=2u
if qidle_vdd < 1
  if qidle_vout < 1
    let idle_ua = -(qidle_vdd + qidle_vout) / 1u * 1e6
    echo "idle_ua = $&idle_ua"
  end
end
destroy all

* ----------------------------------------------------------------------------
* Start-up feed, boost high, Vout at the follower's level
* ----------------------------------------------------------------------------
* A pulse on every clock toggles pump every 10 ns and draws the gate charge
* of every pulse, while Vout sits at 0.52 V.
alter vvout dc = 0.52
alter vboost dc = $&vddc
alter @vpump[pulse] = [ 0 $&vddc 10n 200p 200p 9.8n 20n ]
alter @idbl[pulse] = [ 0 5m 10.3n 100p 100p 0.9n 10n ]
alter @itri[pulse] = [ 0 2m 10.3n 100p 100p 0.9n 10n ]
tran 200p 2u
let start = -1
meas tran start avg v(vdbl) from=1.5u to=2u
if start > 0
  echo "vdbl_start_v = $&start"
end
.endc

.end
