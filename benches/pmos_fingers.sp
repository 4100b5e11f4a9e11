sg13_lv_pmos gate-source voltage against finger width, diodes at equal current density

vdd vdd 0 {vdd}

* bias_ref mirror, l = 6 um, 36 um in 2, 4 and 8 fingers
i18 a18 0 10u
i9 a9 0 10u
i45 a45 0 10u
xa18 a18 a18 vdd vdd sg13_lv_pmos w=36u l=6u ng=2
xa9 a9 a9 vdd vdd sg13_lv_pmos w=36u l=6u ng=4
xa45 a45 a45 vdd vdd sg13_lv_pmos w=36u l=6u ng=8

* post amplifier length, l = 0.5 um, 40 um in 2 and 8 fingers
i20 b20 0 40u
i5 b5 0 40u
xb20 b20 b20 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2
xb5 b5 b5 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

.control
set num_threads=1
op
let vsg_6u_18u_mv = (v(vdd) - v(a18))*1000
let vsg_6u_9u_mv = (v(vdd) - v(a9))*1000
let vsg_6u_4u5_mv = (v(vdd) - v(a45))*1000
let vsg_0u5_20u_mv = (v(vdd) - v(b20))*1000
let vsg_0u5_5u_mv = (v(vdd) - v(b5))*1000
print vsg_6u_18u_mv vsg_6u_9u_mv vsg_6u_4u5_mv vsg_0u5_20u_mv vsg_0u5_5u_mv
.endc
.end
