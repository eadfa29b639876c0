* Input waveforms of the slice sequence, typed out by benches/mkstim.tcl
.param tstop=2082n tperiod=8n tstart=10n
VCLK CLK_SRC 0 PWL( 0n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 18n 0 18.1n {vdd} 23n {vdd} 23.1n
+ 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 34n 0 34.1n {vdd} 39n {vdd} 39.1n 0 42n 0 42.1n {vdd}
+ 47n {vdd} 47.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 58n 0 58.1n {vdd} 63n {vdd} 63.1n 0
+ 66n 0 66.1n {vdd} 71n {vdd} 71.1n 0 74n 0 74.1n {vdd} 2079n {vdd} 2079.1n 0 )
VRE RE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 19n {vdd} 19.1n {vdd} 27n {vdd} 27.1n {vdd}
+ 35n {vdd} 35.1n {vdd} 43n {vdd} 43.1n {vdd} 51n {vdd} 51.1n {vdd} 59n {vdd} 59.1n {vdd} 67n
+ {vdd} 67.1n {vdd} )
VWE WE_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n 0 19n 0 19.1n 0 27n 0 27.1n {vdd} 35n {vdd} 35.1n
+ 0 43n 0 43.1n {vdd} 51n {vdd} 51.1n 0 59n 0 59.1n 0 67n 0 67.1n 0 )
VA0 A0_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 19n {vdd} 19.1n 0 27n 0 27.1n 0 35n 0 35.1n
+ 0 43n 0 43.1n {vdd} 51n {vdd} 51.1n {vdd} 59n {vdd} 59.1n 0 67n 0 67.1n {vdd} )
VA1 A1_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 19n {vdd} 19.1n 0 27n 0 27.1n 0 35n 0 35.1n
+ 0 43n 0 43.1n {vdd} 51n {vdd} 51.1n {vdd} 59n {vdd} 59.1n 0 67n 0 67.1n {vdd} )
VA2 A2_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 19n {vdd} 19.1n 0 27n 0 27.1n 0 35n 0 35.1n
+ 0 43n 0 43.1n {vdd} 51n {vdd} 51.1n {vdd} 59n {vdd} 59.1n 0 67n 0 67.1n {vdd} )
VA3 A3_SRC 0 PWL( 0n {vdd} 11n {vdd} 11.1n {vdd} 19n {vdd} 19.1n 0 27n 0 27.1n 0 35n 0 35.1n
+ 0 43n 0 43.1n {vdd} 51n {vdd} 51.1n {vdd} 59n {vdd} 59.1n 0 67n 0 67.1n {vdd} )
VD0 D0_SRC 0 PWL( 0n 0 11n 0 11.1n 0 19n 0 19.1n 0 27n 0 27.1n 0 35n 0 35.1n 0 43n 0 43.1n {vdd}
+ 51n {vdd} 51.1n 0 59n 0 59.1n 0 67n 0 67.1n 0 )
