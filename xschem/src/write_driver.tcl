port WD i
port D i
port D_B i
port WBL io
port WBLB io
port VSS io

fet MDL nfet_01v8 {WBLB D FOOT VSS} 0.84 0.15 "D high writes Q high through WBLB"
fet MDH nfet_01v8 {WBL D_B FOOT VSS} 0.84 0.15
fet MWD nfet_01v8 {FOOT WD VSS VSS} 1.68 0.15 "column select foot, twice the data pair"
