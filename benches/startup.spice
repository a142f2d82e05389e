HAUSH bias start-up, from every node discharged and from power-down
* The bias has its own supply, so its current is the reference current plus the
* start-up branch. The blocks it feeds (OTA, trim DAC, CMFB in track and preamp)
* hang on a second supply, whose current settles only once every bias line has
* charged its real load. The figure is the later of the two settling times.
* Run 1 starts with every node at 0 V and the supply up; run 2 leaves
* power-down after an operating point with pd high.
.param trelease=20n
vdd vdd 0 {vdd}
vload load 0 {vdd}
vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.3n} 0)
vcmo vcmo 0 0.85
vinput input 0 0.76
vlow low 0 0
xbias pd nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias
xwbias pd nbias pbias vcasn vcasp ntrim npre cmref vdd 0 haush_bias_wires

* real loads, the CMFB in its track state
xota input input input input outp outn foldp foldn cmc nbias pbias vcasn vcasp load 0 haush_ota
xtrim load low low low low foldp foldn ntrim pd load 0 haush_trim
xcmfb outp outn vcmo cmc cmref load low low load low load load 0 haush_cmfb
xpre outp outn ampp ampn low npre load 0 haush_preamp
.include ../spice/wires/haush_bias.spice

.control
set worst = "0"
foreach start 1 2
  if $start = 1
    tran 1n 6u uic
  else
    tran 1n 6u
  end
  foreach supply vdd vload
    let current = -i($supply)
    let final = 0
    meas tran final avg current from=5u to=6u
    let settle_high = 0
    let settle_low = 0
    let band_high = 1.05 * final
    let band_low = 0.95 * final
    meas tran settle_low when current=$&band_low cross=last
    meas tran settle_high when current=$&band_high cross=last
    let settle = settle_low
    if settle_high > settle
      let settle = settle_high
    end
    let settle = settle - 20e-9
    let current_ua = 1e6 * final
    print current_ua
    if settle > $worst
      set worst = "$&settle"
    end
  end
end
let time_us = 1e6 * $worst
print time_us
.endc
.end
