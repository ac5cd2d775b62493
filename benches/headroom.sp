kimpad headroom, saturation margin of the bias, gm-stage and CCO references
* ------------------------------------------------------------------------------
* headroom.sp  --  saturation margin (vds - vdsat) of each device at the operating point
* ------------------------------------------------------------------------------
* Every device that must stay saturated keeps 50 mV of margin (architecture,
* Section 5). The operating point runs at the IF common mode 0.55, 0.6 and
* 0.65 V, each with -5 and +5 mV across the input, the DC ends of the tone.
* The ring's inverter and starving devices and the start-up devices of the
* bias are not listed: they switch, and their DC point means nothing (design
* note 2.17). Diode-connected devices are not listed either: with vds = vgs
* they cannot leave saturation. The margin is PSP's vsat, vds - vdss in the
* device's own polarity. Each device's least margin over the six points is
* printed beside the worst.
* Run with the schematic core (signoff sim --schematic): the extracted core
* carries Magic's device names.

.include analog/kimpad_core.spice

* ---------------------------------------------------------------- supply
vdd    vdd    0 {vdd}

* ---------------------------------------------------------------- bias
xbias  vdd 0 ib_gm ib_cco ib_buf kimpad_bias

* ---------------------------------------------------------------- IF source
vsp    srcp   0    0.6
vsn    srcn   0    0.6
rsp    srcp   inp  500
rsn    srcn   inn  500

* ---------------------------------------------------------------- core and buffer
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
cclk   clk    0 90f

* ---------------------------------------------------------------- run
.control
set num_threads=1

* devices and the names of their figures, NMOS first, in the same order
set devs  = ( xcore.xgm.xt1 xcore.xgm.xt2 xcore.xgm.xm1 xcore.xgm.xm2 xcore.xcco.xnref xbias.xn1 xbias.xn3 xbias.xn7 xbias.xn8 xbias.xn9 xcore.xgm.xp2a xcore.xgm.xp2h xcore.xcco.xpsk xcore.xcco.xpbna xcore.xcco.xpbnb xbias.xp2 xbias.xp4 xbias.xp5 xbias.xp7 xbias.xp9 )
set names = ( gm_xt1 gm_xt2 gm_xm1 gm_xm2 cco_xnref bias_xn1 bias_xn3 bias_xn7 bias_xn8 bias_xn9 gm_xp2a gm_xp2h cco_xpsk cco_xpbna cco_xpbnb bias_xp2 bias_xp4 bias_xp5 bias_xp7 bias_xp9 )
let nmos  = 10
let count = 20

* the device names are pasted together, since a name such as $dev.x would read
* as one variable
set nsuffix = ".nsg13_lv_nmos[vsat]"
set psuffix = ".nsg13_lv_pmos[vsat]"
foreach name $names
  let least_$name = 99
end
let worst = 99
set worst_dev = none

foreach cm 0.55 0.6 0.65
  foreach vd -2.5m 2.5m
    let vp = $cm + $vd
    let vn = $cm - $vd
    alter vsp dc = vp
    alter vsn dc = vn
    op
    if $?op_failed
      echo "headroom: no operating point"
      quit 1
    end

    let k = 1
    while k <= count
      set dev  = $devs[$&k]
      set name = $names[$&k]
      set suffix = $psuffix
      if k <= nmos
        set suffix = $nsuffix
      end
      set probe = "@n.$dev"
      let m = 99
      let m = $probe$suffix
      if m = 99
        echo "headroom: no margin read for $dev"
        quit 1
      end
      if m < least_$name
        let least_$name = m
      end
      if m < worst
        let worst = m
        set worst_dev = "$dev at cm $cm"
      end
      let k = k + 1
    end
    destroy all
  end
end

foreach name $names
  let margin = least_$name*1000
  echo "margin_{$name}_mv = $&margin"
end
let margin_mv = worst*1000
echo "worst device: $worst_dev"
echo "margin_mv = $&margin_mv"
.endc
.end
