* ==============================================================================
* trim_refs.inc                 Untrimmed and fixed bottoms beside every segment
* ==============================================================================
* Written by tools/trim_lines.py from the sizes in tools/bank_cir.py; do not edit.
* Each reference sits on its segment's gate line with its drain held at the
* segment's middle node, so i(efull...) is the untrimmed build's output and
* i(efixed...) the trimmed build's bottom with every trim cell off.
* sink segments, range H
efullnh0 rfullnh0 0 xdut.nh0 0 1
xfullnh0 rfullnh0 xdut.vgn_hi 0 0 sg13_lv_nmos w=24u l=1u ng=4
efixednh0 rfixednh0 0 xdut.nh0 0 1
xfixanh0 rfixednh0 xdut.vgn_hi 0 0 sg13_lv_nmos w=18u l=1u ng=3
xfixbnh0 rfixednh0 xdut.vgn_hi xfixmnh0 0 sg13_lv_nmos w=6u l=1u ng=1
xfixcnh0 xfixmnh0 xdut.vgn_hi 0 0 sg13_lv_nmos w=36u l=1u ng=6
efullnh1 rfullnh1 0 xdut.nh1 0 1
xfullnh1 rfullnh1 xdut.vgn_hi 0 0 sg13_lv_nmos w=24u l=1u ng=4
efixednh1 rfixednh1 0 xdut.nh1 0 1
xfixanh1 rfixednh1 xdut.vgn_hi 0 0 sg13_lv_nmos w=18u l=1u ng=3
xfixbnh1 rfixednh1 xdut.vgn_hi xfixmnh1 0 sg13_lv_nmos w=6u l=1u ng=1
xfixcnh1 xfixmnh1 xdut.vgn_hi 0 0 sg13_lv_nmos w=36u l=1u ng=6
efullnh2 rfullnh2 0 xdut.nh2 0 1
xfullnh2 rfullnh2 xdut.vgn_hi 0 0 sg13_lv_nmos w=24u l=1u ng=4
efixednh2 rfixednh2 0 xdut.nh2 0 1
xfixanh2 rfixednh2 xdut.vgn_hi 0 0 sg13_lv_nmos w=18u l=1u ng=3
xfixbnh2 rfixednh2 xdut.vgn_hi xfixmnh2 0 sg13_lv_nmos w=6u l=1u ng=1
xfixcnh2 xfixmnh2 xdut.vgn_hi 0 0 sg13_lv_nmos w=36u l=1u ng=6
efullnh3 rfullnh3 0 xdut.nh3 0 1
xfullnh3 rfullnh3 xdut.vgn_hi 0 0 sg13_lv_nmos w=24u l=1u ng=4
efixednh3 rfixednh3 0 xdut.nh3 0 1
xfixanh3 rfixednh3 xdut.vgn_hi 0 0 sg13_lv_nmos w=18u l=1u ng=3
xfixbnh3 rfixednh3 xdut.vgn_hi xfixmnh3 0 sg13_lv_nmos w=6u l=1u ng=1
xfixcnh3 xfixmnh3 xdut.vgn_hi 0 0 sg13_lv_nmos w=36u l=1u ng=6
* sink segments, range M
efullnm0 rfullnm0 0 xdut.nm0 0 1
xfullnm0 rfullnm0 xdut.vgn_mid 0 0 sg13_lv_nmos w=25.6u l=10u ng=4
efixednm0 rfixednm0 0 xdut.nm0 0 1
xfixanm0 rfixednm0 xdut.vgn_mid 0 0 sg13_lv_nmos w=19.2u l=10u ng=3
xfixbnm0 rfixednm0 xdut.vgn_mid xfixmnm0 0 sg13_lv_nmos w=6.4u l=10u ng=1
xfixcnm0 xfixmnm0 xdut.vgn_mid 0 0 sg13_lv_nmos w=38.4u l=10u ng=6
efullnm1 rfullnm1 0 xdut.nm1 0 1
xfullnm1 rfullnm1 xdut.vgn_mid 0 0 sg13_lv_nmos w=25.6u l=10u ng=4
efixednm1 rfixednm1 0 xdut.nm1 0 1
xfixanm1 rfixednm1 xdut.vgn_mid 0 0 sg13_lv_nmos w=19.2u l=10u ng=3
xfixbnm1 rfixednm1 xdut.vgn_mid xfixmnm1 0 sg13_lv_nmos w=6.4u l=10u ng=1
xfixcnm1 xfixmnm1 xdut.vgn_mid 0 0 sg13_lv_nmos w=38.4u l=10u ng=6
efullnm2 rfullnm2 0 xdut.nm2 0 1
xfullnm2 rfullnm2 xdut.vgn_mid 0 0 sg13_lv_nmos w=25.6u l=10u ng=4
efixednm2 rfixednm2 0 xdut.nm2 0 1
xfixanm2 rfixednm2 xdut.vgn_mid 0 0 sg13_lv_nmos w=19.2u l=10u ng=3
xfixbnm2 rfixednm2 xdut.vgn_mid xfixmnm2 0 sg13_lv_nmos w=6.4u l=10u ng=1
xfixcnm2 xfixmnm2 xdut.vgn_mid 0 0 sg13_lv_nmos w=38.4u l=10u ng=6
efullnm3 rfullnm3 0 xdut.nm3 0 1
xfullnm3 rfullnm3 xdut.vgn_mid 0 0 sg13_lv_nmos w=25.6u l=10u ng=4
efixednm3 rfixednm3 0 xdut.nm3 0 1
xfixanm3 rfixednm3 xdut.vgn_mid 0 0 sg13_lv_nmos w=19.2u l=10u ng=3
xfixbnm3 rfixednm3 xdut.vgn_mid xfixmnm3 0 sg13_lv_nmos w=6.4u l=10u ng=1
xfixcnm3 xfixmnm3 xdut.vgn_mid 0 0 sg13_lv_nmos w=38.4u l=10u ng=6
* sink segments, range L
efullnl0 rfullnl0 0 xdut.nl0 0 1
xfullnl0 rfullnl0 xdut.vgn_lo 0 0 sg13_lv_nmos w=2.4u l=10u ng=4
efixednl0 rfixednl0 0 xdut.nl0 0 1
xfixanl0 rfixednl0 xdut.vgn_lo 0 0 sg13_lv_nmos w=1.8u l=10u ng=3
xfixbnl0 rfixednl0 xdut.vgn_lo xfixmnl0 0 sg13_lv_nmos w=0.6u l=10u ng=1
xfixcnl0 xfixmnl0 xdut.vgn_lo 0 0 sg13_lv_nmos w=3.6u l=10u ng=6
efullnl1 rfullnl1 0 xdut.nl1 0 1
xfullnl1 rfullnl1 xdut.vgn_lo 0 0 sg13_lv_nmos w=2.4u l=10u ng=4
efixednl1 rfixednl1 0 xdut.nl1 0 1
xfixanl1 rfixednl1 xdut.vgn_lo 0 0 sg13_lv_nmos w=1.8u l=10u ng=3
xfixbnl1 rfixednl1 xdut.vgn_lo xfixmnl1 0 sg13_lv_nmos w=0.6u l=10u ng=1
xfixcnl1 xfixmnl1 xdut.vgn_lo 0 0 sg13_lv_nmos w=3.6u l=10u ng=6
efullnl2 rfullnl2 0 xdut.nl2 0 1
xfullnl2 rfullnl2 xdut.vgn_lo 0 0 sg13_lv_nmos w=2.4u l=10u ng=4
efixednl2 rfixednl2 0 xdut.nl2 0 1
xfixanl2 rfixednl2 xdut.vgn_lo 0 0 sg13_lv_nmos w=1.8u l=10u ng=3
xfixbnl2 rfixednl2 xdut.vgn_lo xfixmnl2 0 sg13_lv_nmos w=0.6u l=10u ng=1
xfixcnl2 xfixmnl2 xdut.vgn_lo 0 0 sg13_lv_nmos w=3.6u l=10u ng=6
efullnl3 rfullnl3 0 xdut.nl3 0 1
xfullnl3 rfullnl3 xdut.vgn_lo 0 0 sg13_lv_nmos w=2.4u l=10u ng=4
efixednl3 rfixednl3 0 xdut.nl3 0 1
xfixanl3 rfixednl3 xdut.vgn_lo 0 0 sg13_lv_nmos w=1.8u l=10u ng=3
xfixbnl3 rfixednl3 xdut.vgn_lo xfixmnl3 0 sg13_lv_nmos w=0.6u l=10u ng=1
xfixcnl3 xfixmnl3 xdut.vgn_lo 0 0 sg13_lv_nmos w=3.6u l=10u ng=6
* source segments, range H
efullph0 rfullph0 0 xdut.ph0 0 1
xfullph0 rfullph0 xdut.vgp_hi vdd vdd sg13_lv_pmos w=64u l=1u ng=4
efixedph0 rfixedph0 0 xdut.ph0 0 1
xfixaph0 rfixedph0 xdut.vgp_hi vdd vdd sg13_lv_pmos w=48u l=1u ng=3
xfixbph0 rfixedph0 xdut.vgp_hi xfixmph0 vdd sg13_lv_pmos w=16u l=1u ng=1
xfixcph0 xfixmph0 xdut.vgp_hi vdd vdd sg13_lv_pmos w=96u l=1u ng=6
efullph1 rfullph1 0 xdut.ph1 0 1
xfullph1 rfullph1 xdut.vgp_hi vdd vdd sg13_lv_pmos w=64u l=1u ng=4
efixedph1 rfixedph1 0 xdut.ph1 0 1
xfixaph1 rfixedph1 xdut.vgp_hi vdd vdd sg13_lv_pmos w=48u l=1u ng=3
xfixbph1 rfixedph1 xdut.vgp_hi xfixmph1 vdd sg13_lv_pmos w=16u l=1u ng=1
xfixcph1 xfixmph1 xdut.vgp_hi vdd vdd sg13_lv_pmos w=96u l=1u ng=6
efullph2 rfullph2 0 xdut.ph2 0 1
xfullph2 rfullph2 xdut.vgp_hi vdd vdd sg13_lv_pmos w=64u l=1u ng=4
efixedph2 rfixedph2 0 xdut.ph2 0 1
xfixaph2 rfixedph2 xdut.vgp_hi vdd vdd sg13_lv_pmos w=48u l=1u ng=3
xfixbph2 rfixedph2 xdut.vgp_hi xfixmph2 vdd sg13_lv_pmos w=16u l=1u ng=1
xfixcph2 xfixmph2 xdut.vgp_hi vdd vdd sg13_lv_pmos w=96u l=1u ng=6
efullph3 rfullph3 0 xdut.ph3 0 1
xfullph3 rfullph3 xdut.vgp_hi vdd vdd sg13_lv_pmos w=64u l=1u ng=4
efixedph3 rfixedph3 0 xdut.ph3 0 1
xfixaph3 rfixedph3 xdut.vgp_hi vdd vdd sg13_lv_pmos w=48u l=1u ng=3
xfixbph3 rfixedph3 xdut.vgp_hi xfixmph3 vdd sg13_lv_pmos w=16u l=1u ng=1
xfixcph3 xfixmph3 xdut.vgp_hi vdd vdd sg13_lv_pmos w=96u l=1u ng=6
* source segments, range M
efullpm0 rfullpm0 0 xdut.pm0 0 1
xfullpm0 rfullpm0 xdut.vgp_mid vdd vdd sg13_lv_pmos w=28u l=4.4u ng=4
efixedpm0 rfixedpm0 0 xdut.pm0 0 1
xfixapm0 rfixedpm0 xdut.vgp_mid vdd vdd sg13_lv_pmos w=21u l=4.4u ng=3
xfixbpm0 rfixedpm0 xdut.vgp_mid xfixmpm0 vdd sg13_lv_pmos w=7u l=4.4u ng=1
xfixcpm0 xfixmpm0 xdut.vgp_mid vdd vdd sg13_lv_pmos w=42u l=4.4u ng=6
efullpm1 rfullpm1 0 xdut.pm1 0 1
xfullpm1 rfullpm1 xdut.vgp_mid vdd vdd sg13_lv_pmos w=28u l=4.4u ng=4
efixedpm1 rfixedpm1 0 xdut.pm1 0 1
xfixapm1 rfixedpm1 xdut.vgp_mid vdd vdd sg13_lv_pmos w=21u l=4.4u ng=3
xfixbpm1 rfixedpm1 xdut.vgp_mid xfixmpm1 vdd sg13_lv_pmos w=7u l=4.4u ng=1
xfixcpm1 xfixmpm1 xdut.vgp_mid vdd vdd sg13_lv_pmos w=42u l=4.4u ng=6
efullpm2 rfullpm2 0 xdut.pm2 0 1
xfullpm2 rfullpm2 xdut.vgp_mid vdd vdd sg13_lv_pmos w=28u l=4.4u ng=4
efixedpm2 rfixedpm2 0 xdut.pm2 0 1
xfixapm2 rfixedpm2 xdut.vgp_mid vdd vdd sg13_lv_pmos w=21u l=4.4u ng=3
xfixbpm2 rfixedpm2 xdut.vgp_mid xfixmpm2 vdd sg13_lv_pmos w=7u l=4.4u ng=1
xfixcpm2 xfixmpm2 xdut.vgp_mid vdd vdd sg13_lv_pmos w=42u l=4.4u ng=6
efullpm3 rfullpm3 0 xdut.pm3 0 1
xfullpm3 rfullpm3 xdut.vgp_mid vdd vdd sg13_lv_pmos w=28u l=4.4u ng=4
efixedpm3 rfixedpm3 0 xdut.pm3 0 1
xfixapm3 rfixedpm3 xdut.vgp_mid vdd vdd sg13_lv_pmos w=21u l=4.4u ng=3
xfixbpm3 rfixedpm3 xdut.vgp_mid xfixmpm3 vdd sg13_lv_pmos w=7u l=4.4u ng=1
xfixcpm3 xfixmpm3 xdut.vgp_mid vdd vdd sg13_lv_pmos w=42u l=4.4u ng=6
* source segments, range L
efullpl0 rfullpl0 0 xdut.pl0 0 1
xfullpl0 rfullpl0 xdut.vgp_lo vdd vdd sg13_lv_pmos w=8u l=5u ng=4
efixedpl0 rfixedpl0 0 xdut.pl0 0 1
xfixapl0 rfixedpl0 xdut.vgp_lo vdd vdd sg13_lv_pmos w=6u l=5u ng=3
xfixbpl0 rfixedpl0 xdut.vgp_lo xfixmpl0 vdd sg13_lv_pmos w=2u l=5u ng=1
xfixcpl0 xfixmpl0 xdut.vgp_lo vdd vdd sg13_lv_pmos w=12u l=5u ng=6
efullpl1 rfullpl1 0 xdut.pl1 0 1
xfullpl1 rfullpl1 xdut.vgp_lo vdd vdd sg13_lv_pmos w=8u l=5u ng=4
efixedpl1 rfixedpl1 0 xdut.pl1 0 1
xfixapl1 rfixedpl1 xdut.vgp_lo vdd vdd sg13_lv_pmos w=6u l=5u ng=3
xfixbpl1 rfixedpl1 xdut.vgp_lo xfixmpl1 vdd sg13_lv_pmos w=2u l=5u ng=1
xfixcpl1 xfixmpl1 xdut.vgp_lo vdd vdd sg13_lv_pmos w=12u l=5u ng=6
efullpl2 rfullpl2 0 xdut.pl2 0 1
xfullpl2 rfullpl2 xdut.vgp_lo vdd vdd sg13_lv_pmos w=8u l=5u ng=4
efixedpl2 rfixedpl2 0 xdut.pl2 0 1
xfixapl2 rfixedpl2 xdut.vgp_lo vdd vdd sg13_lv_pmos w=6u l=5u ng=3
xfixbpl2 rfixedpl2 xdut.vgp_lo xfixmpl2 vdd sg13_lv_pmos w=2u l=5u ng=1
xfixcpl2 xfixmpl2 xdut.vgp_lo vdd vdd sg13_lv_pmos w=12u l=5u ng=6
efullpl3 rfullpl3 0 xdut.pl3 0 1
xfullpl3 rfullpl3 xdut.vgp_lo vdd vdd sg13_lv_pmos w=8u l=5u ng=4
efixedpl3 rfixedpl3 0 xdut.pl3 0 1
xfixapl3 rfixedpl3 xdut.vgp_lo vdd vdd sg13_lv_pmos w=6u l=5u ng=3
xfixbpl3 rfixedpl3 xdut.vgp_lo xfixmpl3 vdd sg13_lv_pmos w=2u l=5u ng=1
xfixcpl3 xfixmpl3 xdut.vgp_lo vdd vdd sg13_lv_pmos w=12u l=5u ng=6
