* ==============================================================================
* dtc_coarse.spice   coarse DTC with pulse shaper and tap select
* ==============================================================================
.subckt dtc_coarse vdtc vss ref_in c0 c1 c2 c3 ref_c

* ------------------------------------------------------------------------------
* Pulse shaper
* ------------------------------------------------------------------------------
* ref_in swings to vdd, above vdtc, so its high level holds the PMOS firmly off
xn_in      ref_b     ref_in    vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_in      ref_b     ref_in    vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_ref_b   ref_b     vss       1.5f

* End latch. done is set by the line's own end, three stages past tap15, and
* cleared while ref_in is low, so the line stays enabled until its last tap
* has risen at every corner, whatever the passives do.
xn_set     done_n    tend      vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_rst     done_n    ref_in    vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_done    done      done_n    vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_done    done      done_n    vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
* weak keeper
xn_keep    done_n    done      vss       vss   sg13_lv_nmos w=0.3u  l=1u    ng=1
xp_keep    done_n    done      vdtc      vdtc  sg13_lv_pmos w=0.3u  l=1u    ng=1
cw_done_n  done_n    vss       0.5f
cw_done    done      vss       1f

* pulse = ref_in and not done, series PMOS doubled
xp_nor1    nor_m     done      vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xp_nor2    pulse     ref_b     nor_m     vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
xn_nor1    pulse     ref_b     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xn_nor2    pulse     done      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
cw_nor_m   nor_m     vss       0.3f
cw_pulse   pulse     vss       1f

* ------------------------------------------------------------------------------
* Buffer line
* ------------------------------------------------------------------------------
* every stage is gated by en, so all taps return to rest together at the
* end of the line instead of waiting for the falling edge to ripple through
* 1u/2u drives the 19 gates of en
xn_en      en        done      vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xp_en      en        done      vdtc      vdtc  sg13_lv_pmos w=2u    l=0.13u ng=1
cw_en      en        vss       6f

* NAND and inverter give about 128 ps a tap at ff (185 ps tt, 257 ps ss)
* with wire and a tap buffer on each tap

xp_l0a     l0_m      pulse     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l0e     l0_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l0a     l0_m      pulse     l0_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l0e     l0_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l0b     tap0      l0_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l0b     tap0      l0_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l0_m    l0_m      vss       1f
cw_l0_s    l0_s      vss       0.3f
cw_tap0    tap0      vss       1.5f

xp_l1a     l1_m      tap0      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l1e     l1_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l1a     l1_m      tap0      l1_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l1e     l1_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l1b     tap1      l1_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l1b     tap1      l1_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l1_m    l1_m      vss       1f
cw_l1_s    l1_s      vss       0.3f
cw_tap1    tap1      vss       1.5f

xp_l2a     l2_m      tap1      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l2e     l2_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l2a     l2_m      tap1      l2_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l2e     l2_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l2b     tap2      l2_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l2b     tap2      l2_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l2_m    l2_m      vss       1f
cw_l2_s    l2_s      vss       0.3f
cw_tap2    tap2      vss       1.5f

xp_l3a     l3_m      tap2      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l3e     l3_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l3a     l3_m      tap2      l3_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l3e     l3_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l3b     tap3      l3_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l3b     tap3      l3_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l3_m    l3_m      vss       1f
cw_l3_s    l3_s      vss       0.3f
cw_tap3    tap3      vss       1.5f

xp_l4a     l4_m      tap3      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l4e     l4_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l4a     l4_m      tap3      l4_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l4e     l4_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l4b     tap4      l4_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l4b     tap4      l4_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l4_m    l4_m      vss       1f
cw_l4_s    l4_s      vss       0.3f
cw_tap4    tap4      vss       1.5f

xp_l5a     l5_m      tap4      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l5e     l5_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l5a     l5_m      tap4      l5_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l5e     l5_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l5b     tap5      l5_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l5b     tap5      l5_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l5_m    l5_m      vss       1f
cw_l5_s    l5_s      vss       0.3f
cw_tap5    tap5      vss       1.5f

xp_l6a     l6_m      tap5      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l6e     l6_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l6a     l6_m      tap5      l6_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l6e     l6_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l6b     tap6      l6_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l6b     tap6      l6_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l6_m    l6_m      vss       1f
cw_l6_s    l6_s      vss       0.3f
cw_tap6    tap6      vss       1.5f

xp_l7a     l7_m      tap6      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l7e     l7_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l7a     l7_m      tap6      l7_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l7e     l7_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l7b     tap7      l7_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l7b     tap7      l7_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l7_m    l7_m      vss       1f
cw_l7_s    l7_s      vss       0.3f
cw_tap7    tap7      vss       1.5f

xp_l8a     l8_m      tap7      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l8e     l8_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l8a     l8_m      tap7      l8_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l8e     l8_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l8b     tap8      l8_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l8b     tap8      l8_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l8_m    l8_m      vss       1f
cw_l8_s    l8_s      vss       0.3f
cw_tap8    tap8      vss       1.5f

xp_l9a     l9_m      tap8      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l9e     l9_m      en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l9a     l9_m      tap8      l9_s      vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l9e     l9_s      en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l9b     tap9      l9_m      vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l9b     tap9      l9_m      vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l9_m    l9_m      vss       1f
cw_l9_s    l9_s      vss       0.3f
cw_tap9    tap9      vss       1.5f

xp_l10a    l10_m     tap9      vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l10e    l10_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l10a    l10_m     tap9      l10_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l10e    l10_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l10b    tap10     l10_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l10b    tap10     l10_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l10_m   l10_m     vss       1f
cw_l10_s   l10_s     vss       0.3f
cw_tap10   tap10     vss       1.5f

xp_l11a    l11_m     tap10     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l11e    l11_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l11a    l11_m     tap10     l11_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l11e    l11_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l11b    tap11     l11_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l11b    tap11     l11_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l11_m   l11_m     vss       1f
cw_l11_s   l11_s     vss       0.3f
cw_tap11   tap11     vss       1.5f

xp_l12a    l12_m     tap11     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l12e    l12_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l12a    l12_m     tap11     l12_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l12e    l12_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l12b    tap12     l12_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l12b    tap12     l12_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l12_m   l12_m     vss       1f
cw_l12_s   l12_s     vss       0.3f
cw_tap12   tap12     vss       1.5f

xp_l13a    l13_m     tap12     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l13e    l13_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l13a    l13_m     tap12     l13_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l13e    l13_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l13b    tap13     l13_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l13b    tap13     l13_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l13_m   l13_m     vss       1f
cw_l13_s   l13_s     vss       0.3f
cw_tap13   tap13     vss       1.5f

xp_l14a    l14_m     tap13     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l14e    l14_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l14a    l14_m     tap13     l14_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l14e    l14_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l14b    tap14     l14_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l14b    tap14     l14_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l14_m   l14_m     vss       1f
cw_l14_s   l14_s     vss       0.3f
cw_tap14   tap14     vss       1.5f

xp_l15a    l15_m     tap14     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l15e    l15_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l15a    l15_m     tap14     l15_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l15e    l15_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l15b    tap15     l15_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l15b    tap15     l15_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l15_m   l15_m     vss       1f
cw_l15_s   l15_s     vss       0.3f
cw_tap15   tap15     vss       1.5f

* Three more stages past tap15 time the end latch. The first also gives
* tap15 the same load as the other taps.
xp_l16a    l16_m     tap15     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l16e    l16_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l16a    l16_m     tap15     l16_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l16e    l16_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l16b    ext16     l16_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l16b    ext16     l16_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l16_m   l16_m     vss       1f
cw_l16_s   l16_s     vss       0.3f
cw_ext16    ext16     vss       1.5f

xp_l17a    l17_m     ext16     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l17e    l17_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l17a    l17_m     ext16     l17_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l17e    l17_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l17b    ext17     l17_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l17b    ext17     l17_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l17_m   l17_m     vss       1f
cw_l17_s   l17_s     vss       0.3f
cw_ext17    ext17     vss       1.5f

xp_l18a    l18_m     ext17     vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp_l18e    l18_m     en        vdtc      vdtc  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xn_l18a    l18_m     ext17     l18_s     vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l18e    l18_s     en        vss       vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xn_l18b    tend      l18_m     vss       vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xp_l18b    tend      l18_m     vdtc      vdtc  sg13_lv_pmos w=1.2u  l=0.13u ng=1
cw_l18_m   l18_m     vss       1f
cw_l18_s   l18_s     vss       0.3f
cw_tend     tend      vss       1.5f

* ------------------------------------------------------------------------------
* Select controls
* ------------------------------------------------------------------------------
* codes arrive at vdd levels and are restored to vdtc levels for the gates

xn_c0b     c0_b      c0        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c0b     c0_b      c0        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_c0t     c0_t      c0_b      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c0t     c0_t      c0_b      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_c0_b    c0_b      vss       3f
cw_c0_t    c0_t      vss       3f

xn_c1b     c1_b      c1        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c1b     c1_b      c1        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_c1t     c1_t      c1_b      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c1t     c1_t      c1_b      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_c1_b    c1_b      vss       3f
cw_c1_t    c1_t      vss       3f

xn_c2b     c2_b      c2        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c2b     c2_b      c2        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_c2t     c2_t      c2_b      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c2t     c2_t      c2_b      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_c2_b    c2_b      vss       3f
cw_c2_t    c2_t      vss       3f

xn_c3b     c3_b      c3        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c3b     c3_b      c3        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_c3t     c3_t      c3_b      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_c3t     c3_t      c3_b      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_c3_b    c3_b      vss       3f
cw_c3_t    c3_t      vss       3f

* ------------------------------------------------------------------------------
* Select tree
* ------------------------------------------------------------------------------
* balanced tree: every tap passes four gates and four inverters
* tap buffers keep the select load off the line, so every stage sees the
* same load whatever the code
xn_tb0     tb0       tap0      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb0     tb0       tap0      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb0     tb0       vss       1f
xn_tb1     tb1       tap1      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb1     tb1       tap1      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb1     tb1       vss       1f
xn_tb2     tb2       tap2      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb2     tb2       tap2      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb2     tb2       vss       1f
xn_tb3     tb3       tap3      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb3     tb3       tap3      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb3     tb3       vss       1f
xn_tb4     tb4       tap4      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb4     tb4       tap4      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb4     tb4       vss       1f
xn_tb5     tb5       tap5      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb5     tb5       tap5      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb5     tb5       vss       1f
xn_tb6     tb6       tap6      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb6     tb6       tap6      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb6     tb6       vss       1f
xn_tb7     tb7       tap7      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb7     tb7       tap7      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb7     tb7       vss       1f
xn_tb8     tb8       tap8      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb8     tb8       tap8      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb8     tb8       vss       1f
xn_tb9     tb9       tap9      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb9     tb9       tap9      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb9     tb9       vss       1f
xn_tb10    tb10      tap10     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb10    tb10      tap10     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb10    tb10      vss       1f
xn_tb11    tb11      tap11     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb11    tb11      tap11     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb11    tb11      vss       1f
xn_tb12    tb12      tap12     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb12    tb12      tap12     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb12    tb12      vss       1f
xn_tb13    tb13      tap13     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb13    tb13      tap13     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb13    tb13      vss       1f
xn_tb14    tb14      tap14     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb14    tb14      tap14     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb14    tb14      vss       1f
xn_tb15    tb15      tap15     vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_tb15    tb15      tap15     vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_tb15    tb15      vss       1f

* c0, minimum pass gates from here on
xn_s0_0    s1_0      c0_b      tb0       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_0    s1_0      c0_t      tb0       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_1    s1_0      c0_t      tb1       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_1    s1_0      c0_b      tb1       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_0    s1_0      vss       1.5f
xn_s0_2    s1_1      c0_b      tb2       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_2    s1_1      c0_t      tb2       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_3    s1_1      c0_t      tb3       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_3    s1_1      c0_b      tb3       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_1    s1_1      vss       1.5f
xn_s0_4    s1_2      c0_b      tb4       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_4    s1_2      c0_t      tb4       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_5    s1_2      c0_t      tb5       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_5    s1_2      c0_b      tb5       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_2    s1_2      vss       1.5f
xn_s0_6    s1_3      c0_b      tb6       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_6    s1_3      c0_t      tb6       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_7    s1_3      c0_t      tb7       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_7    s1_3      c0_b      tb7       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_3    s1_3      vss       1.5f
xn_s0_8    s1_4      c0_b      tb8       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_8    s1_4      c0_t      tb8       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_9    s1_4      c0_t      tb9       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_9    s1_4      c0_b      tb9       vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_4    s1_4      vss       1.5f
xn_s0_10   s1_5      c0_b      tb10      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_10   s1_5      c0_t      tb10      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_11   s1_5      c0_t      tb11      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_11   s1_5      c0_b      tb11      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_5    s1_5      vss       1.5f
xn_s0_12   s1_6      c0_b      tb12      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_12   s1_6      c0_t      tb12      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_13   s1_6      c0_t      tb13      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_13   s1_6      c0_b      tb13      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_6    s1_6      vss       1.5f
xn_s0_14   s1_7      c0_b      tb14      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_14   s1_7      c0_t      tb14      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s0_15   s1_7      c0_t      tb15      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s0_15   s1_7      c0_b      tb15      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s1_7    s1_7      vss       1.5f

* c1
xn_s1_0    s2_0      c1_b      s1_0      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_0    s2_0      c1_t      s1_0      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s1_1    s2_0      c1_t      s1_1      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_1    s2_0      c1_b      s1_1      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2_0    s2_0      vss       1.5f
xn_s1_2    s2_1      c1_b      s1_2      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_2    s2_1      c1_t      s1_2      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s1_3    s2_1      c1_t      s1_3      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_3    s2_1      c1_b      s1_3      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2_1    s2_1      vss       1.5f
xn_s1_4    s2_2      c1_b      s1_4      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_4    s2_2      c1_t      s1_4      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s1_5    s2_2      c1_t      s1_5      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_5    s2_2      c1_b      s1_5      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2_2    s2_2      vss       1.5f
xn_s1_6    s2_3      c1_b      s1_6      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_6    s2_3      c1_t      s1_6      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s1_7    s2_3      c1_t      s1_7      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s1_7    s2_3      c1_b      s1_7      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2_3    s2_3      vss       1.5f

* restore after two gates
xn_r0      s2b_0     s2_0      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_r0      s2b_0     s2_0      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2b_0   s2b_0     vss       1f
xn_r1      s2b_1     s2_1      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_r1      s2b_1     s2_1      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2b_1   s2b_1     vss       1f
xn_r2      s2b_2     s2_2      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_r2      s2b_2     s2_2      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2b_2   s2b_2     vss       1f
xn_r3      s2b_3     s2_3      vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_r3      s2b_3     s2_3      vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s2b_3   s2b_3     vss       1f

* c2
xn_s2_0    s3_0      c2_b      s2b_0     vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s2_0    s3_0      c2_t      s2b_0     vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s2_1    s3_0      c2_t      s2b_1     vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s2_1    s3_0      c2_b      s2b_1     vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s3_0    s3_0      vss       1.5f
xn_s2_2    s3_1      c2_b      s2b_2     vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s2_2    s3_1      c2_t      s2b_2     vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s2_3    s3_1      c2_t      s2b_3     vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s2_3    s3_1      c2_b      s2b_3     vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s3_1    s3_1      vss       1.5f

* c3
xn_s3_0    s4        c3_b      s3_0      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s3_0    s4        c3_t      s3_0      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
xn_s3_1    s4        c3_t      s3_1      vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_s3_1    s4        c3_b      s3_1      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s4      s4        vss       1.5f

* output driver for the fine stage driver, about 15 fF
xn_out     s5        s4        vss       vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp_out     s5        s4        vdtc      vdtc  sg13_lv_pmos w=1u    l=0.13u ng=1
cw_s5      s5        vss       1f
xn_drv     ref_c     s5        vss       vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xp_drv     ref_c     s5        vdtc      vdtc  sg13_lv_pmos w=4u    l=0.13u ng=2

.ends dtc_coarse
