* Input waveforms of the macro_corner sequence, typed out by benches/mkstim.tcl
.param tstop=2210n tperiod=100n tstart=10n
VCLK CLK_SRC 0 PWL( 0n 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0 110n 0 110.1n {vdd} 160n {vdd}
+ 160.1n 0 210n 0 210.1n {vdd} 260n {vdd} 260.1n 0 310n 0 310.1n {vdd} 360n {vdd} 360.1n 0 410n
+ 0 410.1n {vdd} 460n {vdd} 460.1n 0 510n 0 510.1n {vdd} 560n {vdd} 560.1n 0 610n 0 610.1n {vdd}
+ 660n {vdd} 660.1n 0 710n 0 710.1n {vdd} 760n {vdd} 760.1n 0 810n 0 810.1n {vdd} 860n {vdd}
+ 860.1n 0 910n 0 910.1n {vdd} 960n {vdd} 960.1n 0 1010n 0 1010.1n {vdd} 1060n {vdd} 1060.1n
+ 0 1110n 0 1110.1n {vdd} 1160n {vdd} 1160.1n 0 1210n 0 1210.1n {vdd} 1260n {vdd} 1260.1n 0
+ 1310n 0 1310.1n {vdd} 1360n {vdd} 1360.1n 0 1410n 0 1410.1n {vdd} 1460n {vdd} 1460.1n 0 1510n
+ 0 1510.1n {vdd} 1560n {vdd} 1560.1n 0 )
VRE RE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 111n {vdd} 111.1n {vdd} 211n {vdd} 211.1n {vdd}
+ 311n {vdd} 311.1n {vdd} 411n {vdd} 411.1n {vdd} 511n {vdd} 511.1n {vdd} 611n {vdd} 611.1n
+ {vdd} 711n {vdd} 711.1n {vdd} 811n {vdd} 811.1n {vdd} 911n {vdd} 911.1n {vdd} 1011n {vdd}
+ 1011.1n {vdd} 1111n {vdd} 1111.1n {vdd} 1211n {vdd} 1211.1n {vdd} 1311n {vdd} 1311.1n {vdd}
+ 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 )
VWE WE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 111n {vdd} 111.1n {vdd} 211n {vdd} 211.1n {vdd}
+ 311n {vdd} 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n
+ {vdd} 811.1n {vdd} 911n {vdd} 911.1n {vdd} 1011n {vdd} 1011.1n {vdd} 1111n {vdd} 1111.1n 0
+ 1211n 0 1211.1n 0 1311n 0 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VA0 A0_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 )
VA1 A1_SRC 0 PWL( 0n 0 11n 0 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 )
VA2 A2_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n {vdd} 511n {vdd} 511.1n 0 611n 0 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n {vdd} 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ {vdd} 1311n {vdd} 1311.1n 0 1411n 0 1411.1n {vdd} 1511n {vdd} 1511.1n 0 )
VA3 A3_SRC 0 PWL( 0n 0 11n 0 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n {vdd} 611n {vdd} 611.1n {vdd} 711n {vdd} 711.1n 0 811n
+ 0 811.1n 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n
+ 0 1311n 0 1311.1n {vdd} 1411n {vdd} 1411.1n {vdd} 1511n {vdd} 1511.1n 0 )
VD0 D0_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD1 D1_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD2 D2_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD3 D3_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD4 D4_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD5 D5_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD6 D6_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD7 D7_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD8 D8_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n 0
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD9 D9_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD10 D10_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD11 D11_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD12 D12_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD13 D13_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD14 D14_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 111n 0 111.1n {vdd} 211n {vdd} 211.1n 0 311n
+ 0 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n 0 811n 0 811.1n {vdd}
+ 911n {vdd} 911.1n 0 1011n 0 1011.1n {vdd} 1111n {vdd} 1111.1n 0 1211n 0 1211.1n 0 1311n 0
+ 1311.1n 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
VD15 D15_SRC 0 PWL( 0n 0 11n 0 11.1n {vdd} 111n {vdd} 111.1n 0 211n 0 211.1n {vdd} 311n {vdd}
+ 311.1n 0 411n 0 411.1n 0 511n 0 511.1n 0 611n 0 611.1n 0 711n 0 711.1n {vdd} 811n {vdd} 811.1n
+ 0 911n 0 911.1n {vdd} 1011n {vdd} 1011.1n 0 1111n 0 1111.1n 0 1211n 0 1211.1n 0 1311n 0 1311.1n
+ 0 1411n 0 1411.1n 0 1511n 0 1511.1n 0 )
