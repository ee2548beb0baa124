* ---------------------------------------------------------------------------
* routed_writes_stimulus  alternating rows written and read back, routed logic
* ---------------------------------------------------------------------------
* typed out by benches/column_sequence.py; edit the sequence there

.param stop_time=3367.5n
.param frames=6
.param frame0_start=1061.5n
.param frame1_start=1261.5n
.param frame2_start=1461.5n
.param frame3_start=2711.5n
.param frame4_start=2911.5n
.param frame5_start=3111.5n

* reset pulse: an input high from time 0 makes no edge in the RTL
Vrst_n       RST_N_source 0 PWL(0 {vdd} 2n {vdd} 2.2n 0 27n 0 27.2n {vdd})
Vrun         RUN_source 0 PWL( 0 0 852.000n 0 852.200n {vdd} 1652.000n {vdd}
+ 1652.200n 0 2502.000n 0 2502.200n {vdd} 3302.000n {vdd} 3302.200n 0 )
Vwe          WE_source 0 PWL( 0 0 52.000n 0 52.200n {vdd} 77.000n {vdd}
+ 77.200n 0 102.000n 0 102.200n {vdd} 127.000n {vdd} 127.200n 0 152.000n 0
+ 152.200n {vdd} 177.000n {vdd} 177.200n 0 202.000n 0 202.200n {vdd}
+ 227.000n {vdd} 227.200n 0 252.000n 0 252.200n {vdd} 277.000n {vdd}
+ 277.200n 0 302.000n 0 302.200n {vdd} 327.000n {vdd} 327.200n 0 352.000n 0
+ 352.200n {vdd} 377.000n {vdd} 377.200n 0 402.000n 0 402.200n {vdd}
+ 427.000n {vdd} 427.200n 0 452.000n 0 452.200n {vdd} 477.000n {vdd}
+ 477.200n 0 502.000n 0 502.200n {vdd} 527.000n {vdd} 527.200n 0 552.000n 0
+ 552.200n {vdd} 577.000n {vdd} 577.200n 0 602.000n 0 602.200n {vdd}
+ 627.000n {vdd} 627.200n 0 652.000n 0 652.200n {vdd} 677.000n {vdd}
+ 677.200n 0 702.000n 0 702.200n {vdd} 727.000n {vdd} 727.200n 0 752.000n 0
+ 752.200n {vdd} 777.000n {vdd} 777.200n 0 802.000n 0 802.200n {vdd}
+ 827.000n {vdd} 827.200n 0 1702.000n 0 1702.200n {vdd} 1727.000n {vdd}
+ 1727.200n 0 1752.000n 0 1752.200n {vdd} 1777.000n {vdd} 1777.200n 0
+ 1802.000n 0 1802.200n {vdd} 1827.000n {vdd} 1827.200n 0 1852.000n 0
+ 1852.200n {vdd} 1877.000n {vdd} 1877.200n 0 1902.000n 0 1902.200n {vdd}
+ 1927.000n {vdd} 1927.200n 0 1952.000n 0 1952.200n {vdd} 1977.000n {vdd}
+ 1977.200n 0 2002.000n 0 2002.200n {vdd} 2027.000n {vdd} 2027.200n 0
+ 2052.000n 0 2052.200n {vdd} 2077.000n {vdd} 2077.200n 0 2102.000n 0
+ 2102.200n {vdd} 2127.000n {vdd} 2127.200n 0 2152.000n 0 2152.200n {vdd}
+ 2177.000n {vdd} 2177.200n 0 2202.000n 0 2202.200n {vdd} 2227.000n {vdd}
+ 2227.200n 0 2252.000n 0 2252.200n {vdd} 2277.000n {vdd} 2277.200n 0
+ 2302.000n 0 2302.200n {vdd} 2327.000n {vdd} 2327.200n 0 2352.000n 0
+ 2352.200n {vdd} 2377.000n {vdd} 2377.200n 0 2402.000n 0 2402.200n {vdd}
+ 2427.000n {vdd} 2427.200n 0 2452.000n 0 2452.200n {vdd} 2477.000n {vdd}
+ 2477.200n 0 )
Vwdata       WDATA_source 0 PWL( 0 0 102.000n 0 102.200n {vdd} 152.000n {vdd}
+ 152.200n 0 202.000n 0 202.200n {vdd} 252.000n {vdd} 252.200n 0 302.000n 0
+ 302.200n {vdd} 352.000n {vdd} 352.200n 0 402.000n 0 402.200n {vdd}
+ 452.000n {vdd} 452.200n 0 502.000n 0 502.200n {vdd} 552.000n {vdd}
+ 552.200n 0 602.000n 0 602.200n {vdd} 652.000n {vdd} 652.200n 0 702.000n 0
+ 702.200n {vdd} 752.000n {vdd} 752.200n 0 802.000n 0 802.200n {vdd}
+ 1752.000n {vdd} 1752.200n 0 1802.000n 0 1802.200n {vdd} 1852.000n {vdd}
+ 1852.200n 0 1902.000n 0 1902.200n {vdd} 1952.000n {vdd} 1952.200n 0
+ 2002.000n 0 2002.200n {vdd} 2052.000n {vdd} 2052.200n 0 2102.000n 0
+ 2102.200n {vdd} 2152.000n {vdd} 2152.200n 0 2202.000n 0 2202.200n {vdd}
+ 2252.000n {vdd} 2252.200n 0 2302.000n 0 2302.200n {vdd} 2352.000n {vdd}
+ 2352.200n 0 2402.000n 0 2402.200n {vdd} 2452.000n {vdd} 2452.200n 0 )
Vwaddr0      WADDR0_source 0 PWL( 0 0 102.000n 0 102.200n {vdd}
+ 152.000n {vdd} 152.200n 0 202.000n 0 202.200n {vdd} 252.000n {vdd}
+ 252.200n 0 302.000n 0 302.200n {vdd} 352.000n {vdd} 352.200n 0 402.000n 0
+ 402.200n {vdd} 452.000n {vdd} 452.200n 0 502.000n 0 502.200n {vdd}
+ 552.000n {vdd} 552.200n 0 602.000n 0 602.200n {vdd} 652.000n {vdd}
+ 652.200n 0 702.000n 0 702.200n {vdd} 752.000n {vdd} 752.200n 0 802.000n 0
+ 802.200n {vdd} 1702.000n {vdd} 1702.200n 0 1752.000n 0 1752.200n {vdd}
+ 1802.000n {vdd} 1802.200n 0 1852.000n 0 1852.200n {vdd} 1902.000n {vdd}
+ 1902.200n 0 1952.000n 0 1952.200n {vdd} 2002.000n {vdd} 2002.200n 0
+ 2052.000n 0 2052.200n {vdd} 2102.000n {vdd} 2102.200n 0 2152.000n 0
+ 2152.200n {vdd} 2202.000n {vdd} 2202.200n 0 2252.000n 0 2252.200n {vdd}
+ 2302.000n {vdd} 2302.200n 0 2352.000n 0 2352.200n {vdd} 2402.000n {vdd}
+ 2402.200n 0 2452.000n 0 2452.200n {vdd} )
Vwaddr1      WADDR1_source 0 PWL( 0 0 152.000n 0 152.200n {vdd}
+ 252.000n {vdd} 252.200n 0 352.000n 0 352.200n {vdd} 452.000n {vdd}
+ 452.200n 0 552.000n 0 552.200n {vdd} 652.000n {vdd} 652.200n 0 752.000n 0
+ 752.200n {vdd} 1702.000n {vdd} 1702.200n 0 1802.000n 0 1802.200n {vdd}
+ 1902.000n {vdd} 1902.200n 0 2002.000n 0 2002.200n {vdd} 2102.000n {vdd}
+ 2102.200n 0 2202.000n 0 2202.200n {vdd} 2302.000n {vdd} 2302.200n 0
+ 2402.000n 0 2402.200n {vdd} )
Vwaddr2      WADDR2_source 0 PWL( 0 0 252.000n 0 252.200n {vdd}
+ 452.000n {vdd} 452.200n 0 652.000n 0 652.200n {vdd} 1702.000n {vdd}
+ 1702.200n 0 1902.000n 0 1902.200n {vdd} 2102.000n {vdd} 2102.200n 0
+ 2302.000n 0 2302.200n {vdd} )
Vwaddr3      WADDR3_source 0 PWL( 0 0 452.000n 0 452.200n {vdd}
+ 1702.000n {vdd} 1702.200n 0 2102.000n 0 2102.200n {vdd} )
Vact0        ACT0_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1152.000n {vdd}
+ 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd} 2802.200n 0
+ 3002.000n 0 3002.200n {vdd} )
Vact1        ACT1_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1352.000n {vdd}
+ 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd} 3002.200n 0 )
Vact2        ACT2_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1152.000n {vdd}
+ 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd} 2802.200n 0
+ 3002.000n 0 3002.200n {vdd} )
Vact3        ACT3_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1352.000n {vdd}
+ 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd} 3002.200n 0 )
Vact4        ACT4_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1152.000n {vdd}
+ 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd} 2802.200n 0
+ 3002.000n 0 3002.200n {vdd} )
Vact5        ACT5_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1352.000n {vdd}
+ 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd} 3002.200n 0 )
Vact6        ACT6_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1152.000n {vdd}
+ 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd} 2802.200n 0
+ 3002.000n 0 3002.200n {vdd} )
Vact7        ACT7_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1352.000n {vdd}
+ 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd} 3002.200n 0 )
Vact8        ACT8_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1152.000n {vdd}
+ 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd} 2802.200n 0
+ 3002.000n 0 3002.200n {vdd} )
Vact9        ACT9_source 0 PWL( 0 0 952.000n 0 952.200n {vdd} 1352.000n {vdd}
+ 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd} 3002.200n 0 )
Vact10       ACT10_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1152.000n {vdd} 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd}
+ 2802.200n 0 3002.000n 0 3002.200n {vdd} )
Vact11       ACT11_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1352.000n {vdd} 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd}
+ 3002.200n 0 )
Vact12       ACT12_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1152.000n {vdd} 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd}
+ 2802.200n 0 3002.000n 0 3002.200n {vdd} )
Vact13       ACT13_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1352.000n {vdd} 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd}
+ 3002.200n 0 )
Vact14       ACT14_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1152.000n {vdd} 1152.200n 0 1352.000n 0 1352.200n {vdd} 2802.000n {vdd}
+ 2802.200n 0 3002.000n 0 3002.200n {vdd} )
Vact15       ACT15_source 0 PWL( 0 0 952.000n 0 952.200n {vdd}
+ 1352.000n {vdd} 1352.200n 0 2602.000n 0 2602.200n {vdd} 3002.000n {vdd}
+ 3002.200n 0 )

* source resistance and input wire of each logic input
Rrst_n       RST_N_source   RST_N   1k
Cwire_rst_n  RST_N          0       2f
Rrun         RUN_source     RUN     1k
Cwire_run    RUN            0       2f
Rwe          WE_source      WE      1k
Cwire_we     WE             0       2f
Rwdata       WDATA_source   WDATA   1k
Cwire_wdata  WDATA          0       2f
Rwaddr0      WADDR0_source  WADDR0  1k
Cwire_waddr0 WADDR0         0       2f
Rwaddr1      WADDR1_source  WADDR1  1k
Cwire_waddr1 WADDR1         0       2f
Rwaddr2      WADDR2_source  WADDR2  1k
Cwire_waddr2 WADDR2         0       2f
Rwaddr3      WADDR3_source  WADDR3  1k
Cwire_waddr3 WADDR3         0       2f
Ract0        ACT0_source    ACT0    1k
Cwire_act0   ACT0           0       2f
Ract1        ACT1_source    ACT1    1k
Cwire_act1   ACT1           0       2f
Ract2        ACT2_source    ACT2    1k
Cwire_act2   ACT2           0       2f
Ract3        ACT3_source    ACT3    1k
Cwire_act3   ACT3           0       2f
Ract4        ACT4_source    ACT4    1k
Cwire_act4   ACT4           0       2f
Ract5        ACT5_source    ACT5    1k
Cwire_act5   ACT5           0       2f
Ract6        ACT6_source    ACT6    1k
Cwire_act6   ACT6           0       2f
Ract7        ACT7_source    ACT7    1k
Cwire_act7   ACT7           0       2f
Ract8        ACT8_source    ACT8    1k
Cwire_act8   ACT8           0       2f
Ract9        ACT9_source    ACT9    1k
Cwire_act9   ACT9           0       2f
Ract10       ACT10_source   ACT10   1k
Cwire_act10  ACT10          0       2f
Ract11       ACT11_source   ACT11   1k
Cwire_act11  ACT11          0       2f
Ract12       ACT12_source   ACT12   1k
Cwire_act12  ACT12          0       2f
Ract13       ACT13_source   ACT13   1k
Cwire_act13  ACT13          0       2f
Ract14       ACT14_source   ACT14   1k
Cwire_act14  ACT14          0       2f
Ract15       ACT15_source   ACT15   1k
Cwire_act15  ACT15          0       2f
