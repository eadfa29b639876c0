* Input waveforms of the macro sequence, typed out by benches/mkstim.tcl
.param tstop=6410n tperiod=100n tstart=10n
VCLK CLK_SRC 0 PWL( 0n 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 160n {vdd}
+ 160.1n 0 210n 0 210.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n
+ 0 410.1n {vdd} 460n {vdd} 460.1n 0 510n 0 510.1n {vdd} 560n {vdd} 560.1n 0 610n 0 610.1n {vdd}
+ 660n {vdd} 660.1n 0 710n 0 710.1n {vdd} 760n {vdd} 760.1n 0 810n 0 810.1n {vdd} 860n {vdd}
+ 860.1n 0 910n 0 910.1n {vdd} 960n {vdd} 960.1n 0 1010n 0 1010.1n {vdd} 1060n {vdd} 1060.1n
+ 0 1110n 0 1110.1n {vdd} 1160n {vdd} 1160.1n 0 1210n 0 1210.1n {vdd} 1260n {vdd} 1260.1n 0
+ 1310n 0 1310.1n {vdd} 1360n {vdd} 1360.1n 0 1410n 0 1410.1n {vdd} 1460n {vdd} 1460.1n 0 1510n
+ 0 1510.1n {vdd} 1560n {vdd} 1560.1n 0 1610n 0 1610.1n {vdd} 1660n {vdd} 1660.1n 0 1710n 0
+ 1710.1n {vdd} 1760n {vdd} 1760.1n 0 1810n 0 1810.1n {vdd} 1860n {vdd} 1860.1n 0 1910n 0 1910.1n
+ {vdd} 1960n {vdd} 1960.1n 0 2010n 0 2010.1n {vdd} 2060n {vdd} 2060.1n 0 2110n 0 2110.1n {vdd}
+ 2160n {vdd} 2160.1n 0 2210n 0 2210.1n {vdd} 2260n {vdd} 2260.1n 0 2310n 0 2310.1n {vdd} 2360n
+ {vdd} 2360.1n 0 2410n 0 2410.1n {vdd} 2460n {vdd} 2460.1n 0 2510n 0 2510.1n {vdd} 2560n {vdd}
+ 2560.1n 0 2610n 0 2610.1n {vdd} 2660n {vdd} 2660.1n 0 2710n 0 2710.1n {vdd} 2760n {vdd} 2760.1n
+ 0 2810n 0 2810.1n {vdd} 2860n {vdd} 2860.1n 0 2910n 0 2910.1n {vdd} 2960n {vdd} 2960.1n 0
+ 3010n 0 3010.1n {vdd} 3060n {vdd} 3060.1n 0 3110n 0 3110.1n {vdd} 3160n {vdd} 3160.1n 0 3210n
+ 0 3210.1n {vdd} 3260n {vdd} 3260.1n 0 3310n 0 3310.1n {vdd} 3360n {vdd} 3360.1n 0 3410n 0
+ 3410.1n {vdd} 3460n {vdd} 3460.1n 0 3510n 0 3510.1n {vdd} 3560n {vdd} 3560.1n 0 3610n 0 3610.1n
+ {vdd} 3660n {vdd} 3660.1n 0 3710n 0 3710.1n {vdd} 3760n {vdd} 3760.1n 0 3810n 0 3810.1n {vdd}
+ 3860n {vdd} 3860.1n 0 3910n 0 3910.1n {vdd} 3960n {vdd} 3960.1n 0 4010n 0 4010.1n {vdd} 4060n
+ {vdd} 4060.1n 0 4110n 0 4110.1n {vdd} 4160n {vdd} 4160.1n 0 4210n 0 4210.1n {vdd} 4260n {vdd}
+ 4260.1n 0 4310n 0 4310.1n {vdd} 4360n {vdd} 4360.1n 0 4410n 0 4410.1n {vdd} 4460n {vdd} 4460.1n
+ 0 4510n 0 4510.1n {vdd} 4560n {vdd} 4560.1n 0 4610n 0 4610.1n {vdd} 4660n {vdd} 4660.1n 0
+ 4710n 0 4710.1n {vdd} 4760n {vdd} 4760.1n 0 4810n 0 4810.1n {vdd} 4860n {vdd} 4860.1n 0 4910n
+ 0 4910.1n {vdd} 4960n {vdd} 4960.1n 0 5010n 0 5010.1n {vdd} 5060n {vdd} 5060.1n 0 5110n 0
+ 5110.1n {vdd} 5160n {vdd} 5160.1n 0 5210n 0 5210.1n {vdd} 5260n {vdd} 5260.1n 0 5310n 0 5310.1n
+ {vdd} 5360n {vdd} 5360.1n 0 5410n 0 5410.1n {vdd} 5460n {vdd} 5460.1n 0 5510n 0 5510.1n {vdd}
+ 5560n {vdd} 5560.1n 0 5610n 0 5610.1n {vdd} 5660n {vdd} 5660.1n 0 5710n 0 5710.1n {vdd} 5760n
+ {vdd} 5760.1n 0 5810n 0 5810.1n {vdd} 5860n {vdd} 5860.1n 0 5910n 0 5910.1n {vdd} 5960n {vdd}
+ 5960.1n 0 6010n 0 6010.1n {vdd} 6060n {vdd} 6060.1n 0 6110n 0 6110.1n {vdd} 6160n {vdd} 6160.1n
+ 0 6210n 0 6210.1n {vdd} 6260n {vdd} 6260.1n 0 6310n 0 6310.1n {vdd} 6360n {vdd} 6360.1n 0 )
VRE RE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 111n {vdd} 111.1n {vdd} 211n {vdd} 211.1n {vdd}
+ 311n {vdd} 311.1n {vdd} 411n {vdd} 411.1n {vdd} 511n {vdd} 511.1n {vdd} 611n {vdd} 611.1n
+ {vdd} 711n {vdd} 711.1n {vdd} 811n {vdd} 811.1n {vdd} 911n {vdd} 911.1n {vdd} 1011n {vdd}
+ 1011.1n {vdd} 1111n {vdd} 1111.1n {vdd} 1211n {vdd} 1211.1n {vdd} 1311n {vdd} 1311.1n {vdd}
+ 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n {vdd} 1611n {vdd} 1611.1n {vdd} 1711n {vdd}
+ 1711.1n {vdd} 1811n {vdd} 1811.1n {vdd} 1911n {vdd} 1911.1n {vdd} 2011n {vdd} 2011.1n {vdd}
+ 2111n {vdd} 2111.1n {vdd} 2211n {vdd} 2211.1n {vdd} 2311n {vdd} 2311.1n {vdd} 2411n {vdd}
+ 2411.1n {vdd} 2511n {vdd} 2511.1n {vdd} 2611n {vdd} 2611.1n {vdd} 2711n {vdd} 2711.1n {vdd}
+ 2811n {vdd} 2811.1n {vdd} 2911n {vdd} 2911.1n {vdd} 3011n {vdd} 3011.1n {vdd} 3111n {vdd}
+ 3111.1n {vdd} 3211n {vdd} 3211.1n {vdd} 3311n {vdd} 3311.1n {vdd} 3411n {vdd} 3411.1n {vdd}
+ 3511n {vdd} 3511.1n {vdd} 3611n {vdd} 3611.1n {vdd} 3711n {vdd} 3711.1n {vdd} 3811n {vdd}
+ 3811.1n {vdd} 3911n {vdd} 3911.1n {vdd} 4011n {vdd} 4011.1n {vdd} 4111n {vdd} 4111.1n {vdd}
+ 4211n {vdd} 4211.1n {vdd} 4311n {vdd} 4311.1n {vdd} 4411n {vdd} 4411.1n {vdd} 4511n {vdd}
+ 4511.1n {vdd} 4611n {vdd} 4611.1n {vdd} 4711n {vdd} 4711.1n {vdd} 4811n {vdd} 4811.1n {vdd}
+ 4911n {vdd} 4911.1n {vdd} 5011n {vdd} 5011.1n {vdd} 5111n {vdd} 5111.1n {vdd} 5211n {vdd}
+ 5211.1n {vdd} 5311n {vdd} 5311.1n {vdd} 5411n {vdd} 5411.1n {vdd} 5511n {vdd} 5511.1n {vdd}
+ 5611n {vdd} 5611.1n {vdd} 5711n {vdd} 5711.1n {vdd} 5811n {vdd} 5811.1n {vdd} 5911n {vdd}
+ 5911.1n {vdd} 6011n {vdd} 6011.1n {vdd} 6111n {vdd} 6111.1n {vdd} 6211n {vdd} 6211.1n {vdd} )
VWE WE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 111n {vdd} 111.1n {vdd} 211n {vdd} 211.1n {vdd}
+ 311n {vdd} 311.1n {vdd} 411n {vdd} 411.1n {vdd} 511n {vdd} 511.1n {vdd} 611n {vdd} 611.1n
+ {vdd} 711n {vdd} 711.1n {vdd} 811n {vdd} 811.1n {vdd} 911n {vdd} 911.1n {vdd} 1011n {vdd}
+ 1011.1n {vdd} 1111n {vdd} 1111.1n {vdd} 1211n {vdd} 1211.1n {vdd} 1311n {vdd} 1311.1n {vdd}
+ 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd} 1711n {vdd} 1711.1n
+ 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd} 2111.1n 0
+ 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0 2611n
+ 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0
+ 3011.1n {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n
+ {vdd} 3511n {vdd} 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n {vdd}
+ 3911n {vdd} 3911.1n 0 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n {vdd} 4311n
+ {vdd} 4311.1n 0 4411n 0 4411.1n {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd}
+ 4711.1n 0 4811n 0 4811.1n 0 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0
+ 5211.1n 0 5311n 0 5311.1n 0 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0
+ 5711.1n 0 5811n 0 5811.1n 0 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0
+ 6211.1n 0 )
VA0 A0_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n 0
+ 1711n 0 1711.1n {vdd} 1811n {vdd} 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n
+ 0 2111.1n {vdd} 2211n {vdd} 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0
+ 2511.1n {vdd} 2611n {vdd} 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n
+ {vdd} 3011n {vdd} 3011.1n {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n {vdd}
+ 3411n {vdd} 3411.1n {vdd} 3511n {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n {vdd} 3811n
+ {vdd} 3811.1n {vdd} 3911n {vdd} 3911.1n 0 4011n 0 4011.1n 0 4111n 0 4111.1n {vdd} 4211n {vdd}
+ 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0 4411.1n 0 4511n 0 4511.1n {vdd} 4611n {vdd} 4611.1n
+ {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n {vdd} 4911n {vdd} 4911.1n 0 5011n 0 5011.1n {vdd}
+ 5111n {vdd} 5111.1n 0 5211n 0 5211.1n {vdd} 5311n {vdd} 5311.1n 0 5411n 0 5411.1n {vdd} 5511n
+ {vdd} 5511.1n 0 5611n 0 5611.1n {vdd} 5711n {vdd} 5711.1n 0 5811n 0 5811.1n {vdd} 5911n {vdd}
+ 5911.1n 0 6011n 0 6011.1n {vdd} 6111n {vdd} 6111.1n 0 6211n 0 6211.1n {vdd} )
VA1 A1_SRC 0 PWL( 0n 0 11n 0 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n 0
+ 1711n 0 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n {vdd} 2011n {vdd} 2011.1n {vdd} 2111n
+ {vdd} 2111.1n {vdd} 2211n {vdd} 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n
+ 0 2511.1n 0 2611n 0 2611.1n 0 2711n 0 2711.1n {vdd} 2811n {vdd} 2811.1n {vdd} 2911n {vdd}
+ 2911.1n {vdd} 3011n {vdd} 3011.1n {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n
+ 0 3411n 0 3411.1n 0 3511n 0 3511.1n {vdd} 3611n {vdd} 3611.1n {vdd} 3711n {vdd} 3711.1n {vdd}
+ 3811n {vdd} 3811.1n {vdd} 3911n {vdd} 3911.1n 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n
+ 0 4211.1n 0 4311n 0 4311.1n {vdd} 4411n {vdd} 4411.1n {vdd} 4511n {vdd} 4511.1n {vdd} 4611n
+ {vdd} 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0 4911n 0 4911.1n {vdd} 5011n {vdd}
+ 5011.1n {vdd} 5111n {vdd} 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n {vdd} 5411n {vdd} 5411.1n
+ {vdd} 5511n {vdd} 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n {vdd} 5811n {vdd} 5811.1n {vdd}
+ 5911n {vdd} 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n {vdd} 6211n {vdd} 6211.1n {vdd} )
VA2 A2_SRC 0 PWL( 0n 0 11n 0 11.1n 0 111n 0 111.1n 0 211n 0 211.1n 0 311n 0 311.1n {vdd} 411n
+ {vdd} 411.1n {vdd} 511n {vdd} 511.1n {vdd} 611n {vdd} 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n 0 911n 0 911.1n 0 1011n 0 1011.1n 0 1111n 0 1111.1n {vdd} 1211n {vdd} 1211.1n {vdd}
+ 1311n {vdd} 1311.1n {vdd} 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n 0 2111n 0 2111.1n
+ 0 2211n 0 2211.1n 0 2311n 0 2311.1n {vdd} 2411n {vdd} 2411.1n {vdd} 2511n {vdd} 2511.1n {vdd}
+ 2611n {vdd} 2611.1n {vdd} 2711n {vdd} 2711.1n {vdd} 2811n {vdd} 2811.1n {vdd} 2911n {vdd}
+ 2911.1n {vdd} 3011n {vdd} 3011.1n {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n
+ 0 3411n 0 3411.1n 0 3511n 0 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n
+ 0 3911n 0 3911.1n {vdd} 4011n {vdd} 4011.1n {vdd} 4111n {vdd} 4111.1n {vdd} 4211n {vdd} 4211.1n
+ {vdd} 4311n {vdd} 4311.1n {vdd} 4411n {vdd} 4411.1n {vdd} 4511n {vdd} 4511.1n {vdd} 4611n
+ {vdd} 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0 4911n 0 4911.1n 0 5011n 0 5011.1n
+ 0 5111n 0 5111.1n {vdd} 5211n {vdd} 5211.1n {vdd} 5311n {vdd} 5311.1n {vdd} 5411n {vdd} 5411.1n
+ {vdd} 5511n {vdd} 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n {vdd} 6011n {vdd} 6011.1n {vdd} 6111n {vdd} 6111.1n {vdd} 6211n {vdd} 6211.1n {vdd} )
VA3 A3_SRC 0 PWL( 0n 0 11n 0 11.1n 0 111n 0 111.1n 0 211n 0 211.1n 0 311n 0 311.1n 0 411n 0
+ 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n {vdd} 911n
+ {vdd} 911.1n {vdd} 1011n {vdd} 1011.1n {vdd} 1111n {vdd} 1111.1n {vdd} 1211n {vdd} 1211.1n
+ {vdd} 1311n {vdd} 1311.1n {vdd} 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n 0 2111n 0 2111.1n
+ 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0 2611n 0 2611.1n
+ 0 2711n 0 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n 0 3111n 0 3111.1n
+ {vdd} 3211n {vdd} 3211.1n {vdd} 3311n {vdd} 3311.1n {vdd} 3411n {vdd} 3411.1n {vdd} 3511n
+ {vdd} 3511.1n {vdd} 3611n {vdd} 3611.1n {vdd} 3711n {vdd} 3711.1n {vdd} 3811n {vdd} 3811.1n
+ {vdd} 3911n {vdd} 3911.1n {vdd} 4011n {vdd} 4011.1n {vdd} 4111n {vdd} 4111.1n {vdd} 4211n
+ {vdd} 4211.1n {vdd} 4311n {vdd} 4311.1n {vdd} 4411n {vdd} 4411.1n {vdd} 4511n {vdd} 4511.1n
+ {vdd} 4611n {vdd} 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0 4911n 0 4911.1n 0
+ 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0 5411.1n 0
+ 5511n 0 5511.1n {vdd} 5611n {vdd} 5611.1n {vdd} 5711n {vdd} 5711.1n {vdd} 5811n {vdd} 5811.1n
+ {vdd} 5911n {vdd} 5911.1n {vdd} 6011n {vdd} 6011.1n {vdd} 6111n {vdd} 6111.1n {vdd} 6211n
+ {vdd} 6211.1n {vdd} )
VD0 D0_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD1 D1_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD2 D2_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD3 D3_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD4 D4_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD5 D5_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD6 D6_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD7 D7_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD8 D8_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD9 D9_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD10 D10_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD11 D11_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD12 D12_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD13 D13_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD14 D14_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n {vdd} 411n {vdd} 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n 0 711n 0 711.1n {vdd}
+ 811n {vdd} 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n {vdd} 1211n
+ {vdd} 1211.1n 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n 0 1511n 0 1511.1n 0 1611n 0 1611.1n
+ 0 1711n 0 1711.1n 0 1811n 0 1811.1n {vdd} 1911n {vdd} 1911.1n 0 2011n 0 2011.1n 0 2111n 0
+ 2111.1n 0 2211n 0 2211.1n {vdd} 2311n {vdd} 2311.1n 0 2411n 0 2411.1n 0 2511n 0 2511.1n 0
+ 2611n 0 2611.1n {vdd} 2711n {vdd} 2711.1n 0 2811n 0 2811.1n 0 2911n 0 2911.1n 0 3011n 0 3011.1n
+ {vdd} 3111n {vdd} 3111.1n 0 3211n 0 3211.1n 0 3311n 0 3311.1n 0 3411n 0 3411.1n {vdd} 3511n
+ {vdd} 3511.1n 0 3611n 0 3611.1n 0 3711n 0 3711.1n 0 3811n 0 3811.1n {vdd} 3911n {vdd} 3911.1n
+ 0 4011n 0 4011.1n 0 4111n 0 4111.1n 0 4211n 0 4211.1n {vdd} 4311n {vdd} 4311.1n 0 4411n 0
+ 4411.1n 0 4511n 0 4511.1n 0 4611n 0 4611.1n {vdd} 4711n {vdd} 4711.1n 0 4811n 0 4811.1n 0
+ 4911n 0 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0
+ 5411n 0 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0
+ 5911n 0 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
VD15 D15_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 1611n 0 1611.1n {vdd}
+ 1711n {vdd} 1711.1n 0 1811n 0 1811.1n 0 1911n 0 1911.1n 0 2011n 0 2011.1n {vdd} 2111n {vdd}
+ 2111.1n 0 2211n 0 2211.1n 0 2311n 0 2311.1n 0 2411n 0 2411.1n {vdd} 2511n {vdd} 2511.1n 0
+ 2611n 0 2611.1n 0 2711n 0 2711.1n 0 2811n 0 2811.1n {vdd} 2911n {vdd} 2911.1n 0 3011n 0 3011.1n
+ 0 3111n 0 3111.1n 0 3211n 0 3211.1n {vdd} 3311n {vdd} 3311.1n 0 3411n 0 3411.1n 0 3511n 0
+ 3511.1n 0 3611n 0 3611.1n {vdd} 3711n {vdd} 3711.1n 0 3811n 0 3811.1n 0 3911n 0 3911.1n 0
+ 4011n 0 4011.1n {vdd} 4111n {vdd} 4111.1n 0 4211n 0 4211.1n 0 4311n 0 4311.1n 0 4411n 0 4411.1n
+ {vdd} 4511n {vdd} 4511.1n 0 4611n 0 4611.1n 0 4711n 0 4711.1n 0 4811n 0 4811.1n 0 4911n 0
+ 4911.1n 0 5011n 0 5011.1n 0 5111n 0 5111.1n 0 5211n 0 5211.1n 0 5311n 0 5311.1n 0 5411n 0
+ 5411.1n 0 5511n 0 5511.1n 0 5611n 0 5611.1n 0 5711n 0 5711.1n 0 5811n 0 5811.1n 0 5911n 0
+ 5911.1n 0 6011n 0 6011.1n 0 6111n 0 6111.1n 0 6211n 0 6211.1n 0 )
