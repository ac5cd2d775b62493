kimpad headroom, saturation margin of the bias, gm-stage and CCO references
* ------------------------------------------------------------------------------
* headroom.sp  --  smallest saturation margin (vds - vdsat) at the operating point
* ------------------------------------------------------------------------------
* Every device that must stay saturated keeps 50 mV of margin (architecture,
* Section 5). The operating point runs at the IF common mode 0.55, 0.6 and
* 0.65 V, each with -5 and +5 mV across the input, the DC ends of the tone.
* The ring's inverter and starving devices and the start-up devices of the
* bias are not listed: they switch, and their DC point means nothing (design
* note 2.17). Diode-connected devices are not listed either: with vds = vgs
* they cannot leave saturation. The margin is PSP's vsat, vds - vdss in the
* device's own polarity.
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
* the device names are pasted together, since a name such as $dev.x would read
* as one variable
set nsuffix = ".nsg13_lv_nmos[vsat]"
set psuffix = ".nsg13_lv_pmos[vsat]"
let worst = 1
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
    foreach dev xcore.xgm.xt1 xcore.xgm.xt2 xcore.xgm.xm1 xcore.xgm.xm2 xcore.xcco.xnref xbias.xn1 xbias.xn3 xbias.xn7 xbias.xn8 xbias.xn9
      set name = "@n.$dev"
      let m = 99
      let m = $name$nsuffix
      if m = 99
        echo "headroom: no margin read for $dev"
        quit 1
      end
      if m < worst
        let worst = m
        set worst_dev = "$dev at cm $cm"
      end
    end
    foreach dev xcore.xgm.xp2a xcore.xgm.xp2h xcore.xcco.xpsk xcore.xcco.xpbna xcore.xcco.xpbnb xbias.xp2 xbias.xp4 xbias.xp5 xbias.xp7 xbias.xp9
      set name = "@n.$dev"
      let m = 99
      let m = $name$psuffix
      if m = 99
        echo "headroom: no margin read for $dev"
        quit 1
      end
      if m < worst
        let worst = m
        set worst_dev = "$dev at cm $cm"
      end
    end
    destroy all
  end
end
let margin_mv = worst*1000
echo "worst device: $worst_dev"
echo "margin_mv = $&margin_mv"
.endc
.end
