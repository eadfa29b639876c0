* Control lines of the column sequence, typed out by benches/mkstim.tcl
.param tstop=90n
VWR0 WR0_SRC 0 PWL( 0n 0 10.43n 0 10.53n {vdd} 15.41n {vdd} 15.51n 0 42.43n 0 42.53n {vdd} 47.41n
+ {vdd} 47.51n 0 )
VWR15 WR15_SRC 0 PWL( 0n 0 10.43n 0 10.53n {vdd} 15.41n {vdd} 15.51n 0 18.43n 0 18.53n {vdd}
+ 23.41n {vdd} 23.51n 0 58.43n 0 58.53n {vdd} 63.41n {vdd} 63.51n 0 )
VWRX WRX_SRC 0 PWL( 0n 0 10.43n 0 10.53n {vdd} 15.41n {vdd} 15.51n 0 )
VRD0 RD0_SRC 0 PWL( 0n 0 34.53n 0 34.63n {vdd} 35.05n {vdd} 35.15n 0 50.53n 0 50.63n {vdd} 51.05n
+ {vdd} 51.15n 0 74.53n 0 74.63n {vdd} 75.05n {vdd} 75.15n 0 )
VRD15 RD15_SRC 0 PWL( 0n 0 26.53n 0 26.63n {vdd} 27.05n {vdd} 27.15n 0 66.53n 0 66.63n {vdd}
+ 67.05n {vdd} 67.15n 0 82.53n 0 82.63n {vdd} 83.05n {vdd} 83.15n 0 )
VPCH_B PCH_B_SRC 0 PWL( 0n 0 10.31n 0 10.41n {vdd} 16.66n {vdd} 16.76n 0 18.31n 0 18.41n {vdd}
+ 24.66n {vdd} 24.76n 0 26.31n 0 26.41n {vdd} 32.66n {vdd} 32.76n 0 34.31n 0 34.41n {vdd} 40.66n
+ {vdd} 40.76n 0 42.31n 0 42.41n {vdd} 48.66n {vdd} 48.76n 0 50.31n 0 50.41n {vdd} 56.66n {vdd}
+ 56.76n 0 58.31n 0 58.41n {vdd} 64.66n {vdd} 64.76n 0 66.31n 0 66.41n {vdd} 72.66n {vdd} 72.76n
+ 0 74.31n 0 74.41n {vdd} 80.66n {vdd} 80.76n 0 82.31n 0 82.41n {vdd} 88.66n {vdd} 88.76n 0 )
VWD WD_SRC 0 PWL( 0n 0 10.21n 0 10.31n {vdd} 15.28n {vdd} 15.38n 0 18.21n 0 18.31n {vdd} 23.28n
+ {vdd} 23.38n 0 42.21n 0 42.31n {vdd} 47.28n {vdd} 47.38n 0 58.21n 0 58.31n {vdd} 63.28n {vdd}
+ 63.38n 0 )
VSE SE_SRC 0 PWL( 0n 0 26.85n 0 26.95n {vdd} 27.65n {vdd} 27.75n 0 34.85n 0 34.95n {vdd} 35.65n
+ {vdd} 35.75n 0 50.85n 0 50.95n {vdd} 51.65n {vdd} 51.75n 0 66.85n 0 66.95n {vdd} 67.65n {vdd}
+ 67.75n 0 74.85n 0 74.95n {vdd} 75.65n {vdd} 75.75n 0 82.85n 0 82.95n {vdd} 83.65n {vdd} 83.75n
+ 0 )
VD D_SRC 0 PWL( 0n {vdd} 16.56n {vdd} 16.66n 0 56.56n 0 56.66n {vdd} )
VD_B D_B_SRC 0 PWL( 0n 0 16.56n 0 16.66n {vdd} 56.56n {vdd} 56.66n 0 )
