.subckt halim_column col vdd vss vbl vbt vrst rst sh pd

* WIRE
* Metal2 at 0.4 um width: 0.22 Ohm/um (88 mOhm/sq) and 0.2 fF/um, 5.1 mm in four sections of 1275 um
XRwire1 col tap1 Rparasitic r=280.5
XRwire2 tap1 tap2 Rparasitic r=280.5
XRwire3 tap2 tap3 Rparasitic r=280.5
XRwire4 tap3 tap4 Rparasitic r=280.5
XCwire0 col vss cparasitic c=127.5f
XCwire1 tap1 vss cparasitic c=255f
XCwire2 tap2 vss cparasitic c=255f
XCwire3 tap3 vss cparasitic c=255f
XCwire4 tap4 vss cparasitic c=127.5f

* IDLE ROW SELECTS
* Each device stands for 31 or 32 idle pixels. Junction areas are given per
* 4 um device (0.34 um drain length, 8.68 um perimeter) because the kit would
* merge drains if the count were set with ng.
XMidle1 tap1 vdd idle1 tap1 sg13_hv_pmos w=128u l=0.45u ad=43.52p pd=277.8u as=43.52p ps=277.8u  ; 32 rows
XMidle2 tap2 vdd idle2 tap2 sg13_hv_pmos w=128u l=0.45u ad=43.52p pd=277.8u as=43.52p ps=277.8u  ; 32 rows
XMidle3 tap3 vdd idle3 tap3 sg13_hv_pmos w=124u l=0.45u ad=42.16p pd=269.1u as=42.16p ps=269.1u  ; 31 rows
XMidle4 tap4 vdd idle4 tap4 sg13_hv_pmos w=124u l=0.45u ad=42.16p pd=269.1u as=42.16p ps=269.1u  ; 31 rows

* Row-select wells sit on the column, about 4 fF each.
XCselwell1 tap1 vss cparasitic c=128f
XCselwell2 tap2 vss cparasitic c=128f
XCselwell3 tap3 vss cparasitic c=124f
XCselwell4 tap4 vss cparasitic c=124f

* IDLE FOLLOWERS
* Gates sit at vss, a never-written hold node, which puts the idle source nodes lowest.
XMfollow1 vss vss idle1 idle1 sg13_hv_pmos w=320u l=1u ad=108.8p pd=661.8u as=108.8p ps=661.8u  ; 32 rows of 10/1
XMfollow2 vss vss idle2 idle2 sg13_hv_pmos w=320u l=1u ad=108.8p pd=661.8u as=108.8p ps=661.8u  ; 32 rows of 10/1
XMfollow3 vss vss idle3 idle3 sg13_hv_pmos w=310u l=1u ad=105.4p pd=641.1u as=105.4p ps=641.1u  ; 31 rows of 10/1
XMfollow4 vss vss idle4 idle4 sg13_hv_pmos w=310u l=1u ad=105.4p pd=641.1u as=105.4p ps=641.1u  ; 31 rows of 10/1
XCwell1 idle1 vss cparasitic c=640f
XCwell2 idle2 vss cparasitic c=640f
XCwell3 idle3 vss cparasitic c=620f
XCwell4 idle4 vss cparasitic c=620f

* IDLE TRICKLES
* The idle followers conduct as the deselected pixel's does, and their gates
* load vbt as the column's other rows do.
XMtrickle1 idle1 vbt vdd vdd sg13_hv_pmos w=16u l=5u ng=32     ; 32 rows of 0.5/5
XMtrickle2 idle2 vbt vdd vdd sg13_hv_pmos w=16u l=5u ng=32     ; 32 rows of 0.5/5
XMtrickle3 idle3 vbt vdd vdd sg13_hv_pmos w=15.5u l=5u ng=31   ; 31 rows of 0.5/5
XMtrickle4 idle4 vbt vdd vdd sg13_hv_pmos w=15.5u l=5u ng=31   ; 31 rows of 0.5/5

* IDLE ROWS ON vbl
* The other rows sample with the global sh, so their loads switch onto a
* follower node and kick vbl through the loads' gate overlap. One lumped
* pixel front end, 126 rows wide, stands for them. Its photodiode (pd) comes
* from the bench.
XMreset_rows pd rst vrst vss sg13_hv_nmos w=126u l=0.45u ng=126            ; 126 rows of 1/0.45
XMfollow_rows vdd pd follow_rows follow_rows sg13_hv_nmos w=504u l=1u ng=126 ; 126 rows of 4/1, isolated p-well on the source
XMbleed_rows follow_rows vbl vss vss sg13_hv_nmos w=50.4u l=2u ng=126      ; 126 rows of 0.4/2
XMloadsw_rows follow_rows sh loadmid_rows vss sg13_hv_nmos w=126u l=0.45u ng=126 ; 126 rows of 1/0.45
XMload_rows loadmid_rows vbl vss vss sg13_hv_nmos w=2016u l=2u ng=252      ; 126 rows of 16/2 in two fingers

.ends
