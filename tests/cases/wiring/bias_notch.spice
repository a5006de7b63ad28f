* a bias block of an attempt that was not committed: the column of its first MIM above the
* channel (xcr, on enb) landed 50 nm beside a column of enb from below; the layout tests build it
.subckt dpa_bias EN VB1 VB2 VCC VSS
* enable level shift and reference switch
xnls enb EN VSS VSS sg13_hv_nmos w=2u l=500n ng=1
xrpu1 VCC rpu_1 VSS rhigh w=500n l=50u
xrpu2 rpu_1 rpu_2 VSS rhigh w=500n l=50u
xrpu3 rpu_2 rpu_3 VSS rhigh w=500n l=50u
xrpu4 rpu_3 enb VSS rhigh w=500n l=50u
* pull_up_cap holds ENB at VCC during a VCC ramp and slows its rise, so the reference ramps down
xcr VCC enb cap_cmim w=25u l=25u
xpref vr enb VCC VCC sg13_hv_pmos w=32u l=450n ng=8
* a weak pull-down holds the reference supply at VSS with EN low
xvrd vr enb VSS VSS sg13_hv_nmos w=500n l=10u ng=1
* delta-VBE core
xp1 pb pb vr vr sg13_hv_pmos w=4u l=2u ng=1
xp2 vbe pb vr vr sg13_hv_pmos w=4u l=2u ng=1
xqa vbe vbe VSS VSS npn13G2 Nx=1
xrk pb kb VSS rhigh w=500n l=5u
* kb is clamped one gate drop above vbe while the core has not started
xmk kb kb vbe VSS sg13_hv_nmos w=16u l=500n ng=2
* the capacitor holds qb's collector down while the core starts, so that qb does not take the
* reference supply less a gate drop when EN rises
xckb kb VSS cap_cmim w=25u l=25u
xqb kb vbe eb VSS npn13G2 Nx=8
xrp eb VSS VSS rppd w=1u l=16u
* vbe copied onto rc through two matched gate-source drops
xpc pc pc vr vr sg13_hv_pmos w=16u l=2u ng=2
xpa ga pc vr vr sg13_hv_pmos w=16u l=2u ng=2
xma ga ga vbe VSS sg13_hv_nmos w=8u l=500n ng=2
xmb pc ga c VSS sg13_hv_nmos w=8u l=500n ng=2
* a trickle from the core starts the vbe copy
xp6 ga pb vr vr sg13_hv_pmos w=1u l=2u ng=1
xrc c VSS VSS rppd w=500n l=57u
* sum of both currents into the mirror, through the cascode diode
xnd ncg ncg ng VSS sg13_hv_nmos w=4u l=450n ng=2
xp3 ncg pb vr vr sg13_hv_pmos w=4u l=2u ng=1
xp5 ncg pc vr vr sg13_hv_pmos w=16u l=2u ng=2
* start-up, released once a copy of the core current outweighs msd
xp4 st pb vr vr sg13_hv_pmos w=4u l=2u ng=1
xmsd st vr VSS VSS sg13_hv_nmos w=500n l=20u ng=1
xpst vbe st vr vr sg13_hv_pmos w=1u l=1u ng=1
* mirror, common-centroid with dummies
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm0a ng ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm1a nm ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm1b nm ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm0b ng ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xmd2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
* hv cascode, PMOS diode and the two sources
xnc1 pg ncg nm VSS sg13_hv_nmos w=4u l=450n ng=2
xpd pg pg VCC VCC sg13_hv_pmos w=4u l=1u ng=2
xpm1 VB1 pg VCC VCC sg13_hv_pmos w=96u l=1u ng=24
* VB2's source takes its supply through a switch of its own, which ENB opens together with the
* reference's, so that VB2 falls with the cells' current when EN falls; the bypass resistor still
* lets a few tens of uA through, so that VB2 does not fall ahead of the cells' current
xpsw vs2 enb VCC VCC sg13_hv_pmos w=64u l=450n ng=16
xrsb VCC vs2 VSS rppd w=1u l=20u
* a second switch in series waits until VB1 turns msg on, so that VB2 rises with the cells'
* current; before that its bypass lifts VB2 part of the way, so that Q1 and Q2 share the supply
xpsg vs3 gs vs2 VCC sg13_hv_pmos w=64u l=450n ng=16
xrgb vs2 vs3 VSS rppd w=1u l=25u
xmsg gs VB1 VSS VSS sg13_hv_nmos w=4u l=500n ng=1
xrsg1 VCC rsg_1 VSS rhigh w=500n l=50u
xrsg2 rsg_1 rsg_2 VSS rhigh w=500n l=50u
xrsg3 rsg_2 rsg_3 VSS rhigh w=500n l=50u
xrsg4 rsg_3 gs VSS rhigh w=500n l=50u
xpm2 VB2 pg vs3 VCC sg13_hv_pmos w=60u l=500n ng=8
* VB1 replica, its base resistor matched to the cells' base current
xqr1 VB1 rb er VSS npn13G2 Nx=2
xrbr1 VB1 rbr_1 VSS rppd w=1u l=23.5u
xrbr2 rbr_1 rbr_2 VSS rppd w=1u l=23.5u
xrbr3 rbr_2 rb VSS rppd w=1u l=23.5u
xrer er VSS VSS rppd w=1.17u l=1u
xrpd1 VB1 VSS VSS rppd w=500n l=80u
xcb1 VB1 VSS cap_cmim w=40u l=40u
* VB2 clamp, which discharges VB2 as the cell current falls
xql VB2 VB2 fl VSS npn13G2 Nx=2
xpf VSS vref fl fl sg13_hv_pmos w=20u l=450n ng=4
xrft1 VCC rft_1 VSS rhigh w=500n l=50u
xrft2 rft_1 rft_2 VSS rhigh w=500n l=50u
xrft3 rft_2 rft_3 VSS rhigh w=500n l=50u
xrft4 rft_3 rft_4 VSS rhigh w=500n l=50u
xrft5 rft_4 rft_5 VSS rhigh w=500n l=50u
xrft6 rft_5 rft_6 VSS rhigh w=500n l=50u
xrft7 rft_6 rft_7 VSS rhigh w=500n l=50u
xrft8 rft_7 rft_8 VSS rhigh w=500n l=50u
xrft9 rft_8 rft_9 VSS rhigh w=500n l=50u
xrft10 rft_9 rft_10 VSS rhigh w=500n l=50u
xrft11 rft_10 rft_11 VSS rhigh w=500n l=50u
xrft12 rft_11 rft_12 VSS rhigh w=500n l=50u
xrft13 rft_12 rft_13 VSS rhigh w=500n l=50u
xrft14 rft_13 rft_14 VSS rhigh w=500n l=50u
xrft15 rft_14 rft_15 VSS rhigh w=500n l=50u
xrft16 rft_15 vref VSS rhigh w=500n l=50u
xrfb1 vref rfb_1 VSS rhigh w=500n l=50u
xrfb2 rfb_1 rfb_2 VSS rhigh w=500n l=50u
xrfb3 rfb_2 rfb_3 VSS rhigh w=500n l=50u
xrfb4 rfb_3 VSS VSS rhigh w=500n l=50u
xcf VCC vref cap_cmim w=10u l=10u
* VB2 hold divider for EN low
xrht1 VCC rht_1 VSS rhigh w=500n l=52u
xrht2 rht_1 rht_2 VSS rhigh w=500n l=52u
xrht3 rht_2 rht_3 VSS rhigh w=500n l=52u
xrht4 rht_3 rht_4 VSS rhigh w=500n l=52u
xrht5 rht_4 VB2 VSS rhigh w=500n l=52u
xrhb1 VB2 rhb_1 VSS rhigh w=500n l=60u
xrhb2 rhb_1 rhb_2 VSS rhigh w=500n l=60u
xrhb3 rhb_2 rhb_3 VSS rhigh w=500n l=60u
xrhb4 rhb_3 rhb_4 VSS rhigh w=500n l=60u
xrhb5 rhb_4 rhb_5 VSS rhigh w=500n l=60u
xrhb6 rhb_5 rhb_6 VSS rhigh w=500n l=60u
xrhb7 rhb_6 rhb_7 VSS rhigh w=500n l=60u
xrhb8 rhb_7 VSS VSS rhigh w=500n l=60u
.ends dpa_bias
