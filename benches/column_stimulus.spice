* Control lines of the column sequence, typed out by benches/mkstim.tcl
.param tstop=210n
VWR0 WR0_SRC 0 PWL( 0n 0 10.83n 0 10.93n {vdd} 15.71n {vdd} 15.81n 0 162.83n 0 162.93n {vdd}
+ 167.71n {vdd} 167.81n 0 )
VWR1 WR1_SRC 0 PWL( 0n 0 18.83n 0 18.93n {vdd} 23.71n {vdd} 23.81n 0 )
VWR2 WR2_SRC 0 PWL( 0n 0 26.83n 0 26.93n {vdd} 31.71n {vdd} 31.81n 0 )
VWR3 WR3_SRC 0 PWL( 0n 0 34.83n 0 34.93n {vdd} 39.71n {vdd} 39.81n 0 )
VWR4 WR4_SRC 0 PWL( 0n 0 42.83n 0 42.93n {vdd} 47.71n {vdd} 47.81n 0 )
VWR5 WR5_SRC 0 PWL( 0n 0 50.83n 0 50.93n {vdd} 55.71n {vdd} 55.81n 0 )
VWR6 WR6_SRC 0 PWL( 0n 0 58.83n 0 58.93n {vdd} 63.71n {vdd} 63.81n 0 )
VWR7 WR7_SRC 0 PWL( 0n 0 66.83n 0 66.93n {vdd} 71.71n {vdd} 71.81n 0 )
VWR8 WR8_SRC 0 PWL( 0n 0 74.83n 0 74.93n {vdd} 79.71n {vdd} 79.81n 0 )
VWR9 WR9_SRC 0 PWL( 0n 0 82.83n 0 82.93n {vdd} 87.71n {vdd} 87.81n 0 )
VWR10 WR10_SRC 0 PWL( 0n 0 90.83n 0 90.93n {vdd} 95.71n {vdd} 95.81n 0 )
VWR11 WR11_SRC 0 PWL( 0n 0 98.83n 0 98.93n {vdd} 103.71n {vdd} 103.81n 0 )
VWR12 WR12_SRC 0 PWL( 0n 0 106.83n 0 106.93n {vdd} 111.71n {vdd} 111.81n 0 )
VWR13 WR13_SRC 0 PWL( 0n 0 114.83n 0 114.93n {vdd} 119.71n {vdd} 119.81n 0 )
VWR14 WR14_SRC 0 PWL( 0n 0 122.83n 0 122.93n {vdd} 127.71n {vdd} 127.81n 0 )
VWR15 WR15_SRC 0 PWL( 0n 0 130.83n 0 130.93n {vdd} 135.71n {vdd} 135.81n 0 138.83n 0 138.93n
+ {vdd} 143.71n {vdd} 143.81n 0 178.83n 0 178.93n {vdd} 183.71n {vdd} 183.81n 0 )
VRD0 RD0_SRC 0 PWL( 0n 0 154.96n 0 155.06n {vdd} 155.8n {vdd} 155.9n 0 170.96n 0 171.06n {vdd}
+ 171.8n {vdd} 171.9n 0 194.96n 0 195.06n {vdd} 195.8n {vdd} 195.9n 0 )
VRD15 RD15_SRC 0 PWL( 0n 0 146.96n 0 147.06n {vdd} 147.8n {vdd} 147.9n 0 186.96n 0 187.06n {vdd}
+ 187.8n {vdd} 187.9n 0 202.96n 0 203.06n {vdd} 203.8n {vdd} 203.9n 0 )
VPCH_B PCH_B_SRC 0 PWL( 0n 0 10.6n 0 10.7n {vdd} 17.36n {vdd} 17.46n 0 18.6n 0 18.7n {vdd} 25.36n
+ {vdd} 25.46n 0 26.6n 0 26.7n {vdd} 33.36n {vdd} 33.46n 0 34.6n 0 34.7n {vdd} 41.36n {vdd}
+ 41.46n 0 42.6n 0 42.7n {vdd} 49.36n {vdd} 49.46n 0 50.6n 0 50.7n {vdd} 57.36n {vdd} 57.46n
+ 0 58.6n 0 58.7n {vdd} 65.36n {vdd} 65.46n 0 66.6n 0 66.7n {vdd} 73.36n {vdd} 73.46n 0 74.6n
+ 0 74.7n {vdd} 81.36n {vdd} 81.46n 0 82.6n 0 82.7n {vdd} 89.36n {vdd} 89.46n 0 90.6n 0 90.7n
+ {vdd} 97.36n {vdd} 97.46n 0 98.6n 0 98.7n {vdd} 105.36n {vdd} 105.46n 0 106.6n 0 106.7n {vdd}
+ 113.36n {vdd} 113.46n 0 114.6n 0 114.7n {vdd} 121.36n {vdd} 121.46n 0 122.6n 0 122.7n {vdd}
+ 129.36n {vdd} 129.46n 0 130.6n 0 130.7n {vdd} 137.36n {vdd} 137.46n 0 138.6n 0 138.7n {vdd}
+ 145.36n {vdd} 145.46n 0 146.6n 0 146.7n {vdd} 153.36n {vdd} 153.46n 0 154.6n 0 154.7n {vdd}
+ 161.36n {vdd} 161.46n 0 162.6n 0 162.7n {vdd} 169.36n {vdd} 169.46n 0 170.6n 0 170.7n {vdd}
+ 177.36n {vdd} 177.46n 0 178.6n 0 178.7n {vdd} 185.36n {vdd} 185.46n 0 186.6n 0 186.7n {vdd}
+ 193.36n {vdd} 193.46n 0 194.6n 0 194.7n {vdd} 201.36n {vdd} 201.46n 0 202.6n 0 202.7n {vdd}
+ 209.36n {vdd} 209.46n 0 )
VWD WD_SRC 0 PWL( 0n 0 10.44n 0 10.54n {vdd} 15.5n {vdd} 15.6n 0 18.44n 0 18.54n {vdd} 23.5n
+ {vdd} 23.6n 0 26.44n 0 26.54n {vdd} 31.5n {vdd} 31.6n 0 34.44n 0 34.54n {vdd} 39.5n {vdd}
+ 39.6n 0 42.44n 0 42.54n {vdd} 47.5n {vdd} 47.6n 0 50.44n 0 50.54n {vdd} 55.5n {vdd} 55.6n
+ 0 58.44n 0 58.54n {vdd} 63.5n {vdd} 63.6n 0 66.44n 0 66.54n {vdd} 71.5n {vdd} 71.6n 0 74.44n
+ 0 74.54n {vdd} 79.5n {vdd} 79.6n 0 82.44n 0 82.54n {vdd} 87.5n {vdd} 87.6n 0 90.44n 0 90.54n
+ {vdd} 95.5n {vdd} 95.6n 0 98.44n 0 98.54n {vdd} 103.5n {vdd} 103.6n 0 106.44n 0 106.54n {vdd}
+ 111.5n {vdd} 111.6n 0 114.44n 0 114.54n {vdd} 119.5n {vdd} 119.6n 0 122.44n 0 122.54n {vdd}
+ 127.5n {vdd} 127.6n 0 130.44n 0 130.54n {vdd} 135.5n {vdd} 135.6n 0 138.44n 0 138.54n {vdd}
+ 143.5n {vdd} 143.6n 0 162.44n 0 162.54n {vdd} 167.5n {vdd} 167.6n 0 178.44n 0 178.54n {vdd}
+ 183.5n {vdd} 183.6n 0 )
VSE SE_SRC 0 PWL( 0n 0 147.47n 0 147.57n {vdd} 148.65n {vdd} 148.75n 0 155.47n 0 155.57n {vdd}
+ 156.65n {vdd} 156.75n 0 171.47n 0 171.57n {vdd} 172.65n {vdd} 172.75n 0 187.47n 0 187.57n
+ {vdd} 188.65n {vdd} 188.75n 0 195.47n 0 195.57n {vdd} 196.65n {vdd} 196.75n 0 203.47n 0 203.57n
+ {vdd} 204.65n {vdd} 204.75n 0 )
VD D_SRC 0 PWL( 0n {vdd} 137.17n {vdd} 137.27n 0 177.17n 0 177.27n {vdd} )
VD_B D_B_SRC 0 PWL( 0n 0 137.17n 0 137.27n {vdd} 177.17n {vdd} 177.27n 0 )
