* GUIDOR baseline cascode mirror
* Typed out by tools/mkbaseline.py; edit that script, not this file.

.subckt gd_baseline VDD VSS EN IREF ISRC20 ISNK20 ISNK10 ISNK5 ISNK2P5

* reference: stacked cascode diode over the 8U diode
XMR0A VGB VGB MR0_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR0B MR0_1 VGB MR0_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR0C MR0_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR0K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR1A VGB VGB MR1_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR1B MR1_1 VGB MR1_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR1C MR1_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR1K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR2A VGB VGB MR2_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR2B MR2_1 VGB MR2_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR2C MR2_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR2K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR3A VGB VGB MR3_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR3B MR3_1 VGB MR3_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR3C MR3_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR3K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR4A VGB VGB MR4_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR4B MR4_1 VGB MR4_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR4C MR4_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR4K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR5A VGB VGB MR5_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR5B MR5_1 VGB MR5_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR5C MR5_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR5K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR6A VGB VGB MR6_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR6B MR6_1 VGB MR6_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR6C MR6_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR6K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3
XMR7A VGB VGB MR7_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR7B MR7_1 VGB MR7_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMR7C MR7_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMR7K IREF IREF VGB VSS sg13_hv_nmos w=30u l=2u ng=3

* ISNK20: 8U with its cascode
XMISNK200A DISNK20 VGB MISNK200_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK200B MISNK200_1 VGB MISNK200_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK200C MISNK200_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK200K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK201A DISNK20 VGB MISNK201_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK201B MISNK201_1 VGB MISNK201_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK201C MISNK201_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK201K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK202A DISNK20 VGB MISNK202_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK202B MISNK202_1 VGB MISNK202_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK202C MISNK202_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK202K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK203A DISNK20 VGB MISNK203_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK203B MISNK203_1 VGB MISNK203_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK203C MISNK203_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK203K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK204A DISNK20 VGB MISNK204_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK204B MISNK204_1 VGB MISNK204_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK204C MISNK204_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK204K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK205A DISNK20 VGB MISNK205_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK205B MISNK205_1 VGB MISNK205_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK205C MISNK205_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK205K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK206A DISNK20 VGB MISNK206_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK206B MISNK206_1 VGB MISNK206_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK206C MISNK206_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK206K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK207A DISNK20 VGB MISNK207_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK207B MISNK207_1 VGB MISNK207_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK207C MISNK207_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK207K ISNK20 IREF DISNK20 VSS sg13_hv_nmos w=30u l=2u ng=3

* ISNK10: 4U with its cascode
XMISNK100A DISNK10 VGB MISNK100_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK100B MISNK100_1 VGB MISNK100_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK100C MISNK100_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK100K ISNK10 IREF DISNK10 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK101A DISNK10 VGB MISNK101_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK101B MISNK101_1 VGB MISNK101_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK101C MISNK101_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK101K ISNK10 IREF DISNK10 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK102A DISNK10 VGB MISNK102_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK102B MISNK102_1 VGB MISNK102_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK102C MISNK102_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK102K ISNK10 IREF DISNK10 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK103A DISNK10 VGB MISNK103_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK103B MISNK103_1 VGB MISNK103_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK103C MISNK103_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK103K ISNK10 IREF DISNK10 VSS sg13_hv_nmos w=30u l=2u ng=3

* ISNK5: 2U with its cascode
XMISNK50A DISNK5 VGB MISNK50_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK50B MISNK50_1 VGB MISNK50_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK50C MISNK50_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK50K ISNK5 IREF DISNK5 VSS sg13_hv_nmos w=30u l=2u ng=3
XMISNK51A DISNK5 VGB MISNK51_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK51B MISNK51_1 VGB MISNK51_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK51C MISNK51_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK51K ISNK5 IREF DISNK5 VSS sg13_hv_nmos w=30u l=2u ng=3

* ISNK2P5: 1U with its cascode
XMISNK2P50A DISNK2P5 VGB MISNK2P50_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK2P50B MISNK2P50_1 VGB MISNK2P50_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK2P50C MISNK2P50_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMISNK2P50K ISNK2P5 IREF DISNK2P5 VSS sg13_hv_nmos w=30u l=2u ng=3

* column copy into the stacked PMOS diodes
XMCOL0A DCOL VGB MCOL0_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL0B MCOL0_1 VGB MCOL0_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL0C MCOL0_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL0K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL1A DCOL VGB MCOL1_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL1B MCOL1_1 VGB MCOL1_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL1C MCOL1_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL1K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL2A DCOL VGB MCOL2_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL2B MCOL2_1 VGB MCOL2_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL2C MCOL2_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL2K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL3A DCOL VGB MCOL3_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL3B MCOL3_1 VGB MCOL3_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL3C MCOL3_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL3K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL4A DCOL VGB MCOL4_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL4B MCOL4_1 VGB MCOL4_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL4C MCOL4_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL4K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL5A DCOL VGB MCOL5_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL5B MCOL5_1 VGB MCOL5_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL5C MCOL5_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL5K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL6A DCOL VGB MCOL6_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL6B MCOL6_1 VGB MCOL6_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL6C MCOL6_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL6K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMCOL7A DCOL VGB MCOL7_1 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL7B MCOL7_1 VGB MCOL7_2 VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL7C MCOL7_2 VGB VSS VSS sg13_hv_nmos w=30u l=10u ng=3
XMCOL7K PCAS IREF DCOL VSS sg13_hv_nmos w=30u l=2u ng=3
XMPR0 PREF PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPRK0 PCAS PCAS PREF VDD sg13_hv_pmos w=40u l=1u ng=4
XMPR1 PREF PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPRK1 PCAS PCAS PREF VDD sg13_hv_pmos w=40u l=1u ng=4
XMPR2 PREF PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPRK2 PCAS PCAS PREF VDD sg13_hv_pmos w=40u l=1u ng=4
XMPR3 PREF PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPRK3 PCAS PCAS PREF VDD sg13_hv_pmos w=40u l=1u ng=4

* sourced copy with its cascode
XMPM0 PDRN PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPMK0 ISRC20 PCAS PDRN VDD sg13_hv_pmos w=40u l=1u ng=4
XMPM1 PDRN PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPMK1 ISRC20 PCAS PDRN VDD sg13_hv_pmos w=40u l=1u ng=4
XMPM2 PDRN PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPMK2 ISRC20 PCAS PDRN VDD sg13_hv_pmos w=40u l=1u ng=4
XMPM3 PDRN PREF VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XMPMK3 ISRC20 PCAS PDRN VDD sg13_hv_pmos w=40u l=1u ng=4

.ends gd_baseline
