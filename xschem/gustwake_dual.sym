v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -500 -60 420 -60 {}
L 4 420 -60 420 60 {}
L 4 420 60 -500 60 {}
L 4 -500 60 -500 -60 {}
L 4 -440 -80 -440 -60 {}
L 4 -480 -80 -480 -60 {}
L 4 0 80 0 60 {}
L 4 -320 -80 -320 -60 {}
L 4 -280 -80 -280 -60 {}
L 4 -400 80 -400 60 {}
L 4 -360 80 -360 60 {}
L 4 -200 80 -200 60 {}
L 4 -160 80 -160 60 {}
L 4 -40 80 -40 60 {}
L 4 -80 80 -80 60 {}
L 4 -120 80 -120 60 {}
L 4 -320 80 -320 60 {}
L 4 -280 80 -280 60 {}
L 4 -240 80 -240 60 {}
L 4 -400 -80 -400 -60 {}
L 4 -360 -80 -360 -60 {}
L 4 400 80 400 60 {}
L 4 360 80 360 60 {}
L 4 200 80 200 60 {}
L 4 160 80 160 60 {}
L 4 40 80 40 60 {}
L 4 80 80 80 60 {}
L 4 120 80 120 60 {}
L 4 320 80 320 60 {}
L 4 280 80 280 60 {}
L 4 240 80 240 60 {}
L 4 400 -80 400 -60 {}
L 4 360 -80 360 -60 {}
B 5 -442.5 -82.5 -437.5 -77.5 {name=VDD dir=inout}
B 5 -482.5 -82.5 -477.5 -77.5 {name=VSS dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=IBIAS dir=in}
B 5 -322.5 -82.5 -317.5 -77.5 {name=CLK dir=in}
B 5 -282.5 -82.5 -277.5 -77.5 {name=PD dir=in}
B 5 -402.5 77.5 -397.5 82.5 {name=INP_A dir=in}
B 5 -362.5 77.5 -357.5 82.5 {name=INN_A dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=CAL_A dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=TS_A dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=TM5_A dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TM4_A dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TM3_A dir=in}
B 5 -322.5 77.5 -317.5 82.5 {name=TM2_A dir=in}
B 5 -282.5 77.5 -277.5 82.5 {name=TM1_A dir=in}
B 5 -242.5 77.5 -237.5 82.5 {name=TM0_A dir=in}
B 5 -402.5 -82.5 -397.5 -77.5 {name=OUTP_A dir=out}
B 5 -362.5 -82.5 -357.5 -77.5 {name=OUTN_A dir=out}
B 5 397.5 77.5 402.5 82.5 {name=INP_B dir=in}
B 5 357.5 77.5 362.5 82.5 {name=INN_B dir=in}
B 5 197.5 77.5 202.5 82.5 {name=CAL_B dir=in}
B 5 157.5 77.5 162.5 82.5 {name=TS_B dir=in}
B 5 37.5 77.5 42.5 82.5 {name=TM5_B dir=in}
B 5 77.5 77.5 82.5 82.5 {name=TM4_B dir=in}
B 5 117.5 77.5 122.5 82.5 {name=TM3_B dir=in}
B 5 317.5 77.5 322.5 82.5 {name=TM2_B dir=in}
B 5 277.5 77.5 282.5 82.5 {name=TM1_B dir=in}
B 5 237.5 77.5 242.5 82.5 {name=TM0_B dir=in}
B 5 397.5 -82.5 402.5 -77.5 {name=OUTP_B dir=out}
B 5 357.5 -82.5 362.5 -77.5 {name=OUTN_B dir=out}
T {VDD} -440 -56 0 0 0.15 0.15 {hcenter=true}
T {VSS} -480 -56 0 0 0.15 0.15 {hcenter=true}
T {IBIAS} 0 44 0 0 0.15 0.15 {hcenter=true}
T {CLK} -320 -56 0 0 0.15 0.15 {hcenter=true}
T {PD} -280 -56 0 0 0.15 0.15 {hcenter=true}
T {INP_A} -400 44 0 0 0.15 0.15 {hcenter=true}
T {INN_A} -360 44 0 0 0.15 0.15 {hcenter=true}
T {CAL_A} -200 44 0 0 0.15 0.15 {hcenter=true}
T {TS_A} -160 44 0 0 0.15 0.15 {hcenter=true}
T {TM5_A} -40 44 0 0 0.15 0.15 {hcenter=true}
T {TM4_A} -80 44 0 0 0.15 0.15 {hcenter=true}
T {TM3_A} -120 44 0 0 0.15 0.15 {hcenter=true}
T {TM2_A} -320 44 0 0 0.15 0.15 {hcenter=true}
T {TM1_A} -280 44 0 0 0.15 0.15 {hcenter=true}
T {TM0_A} -240 44 0 0 0.15 0.15 {hcenter=true}
T {OUTP_A} -400 -56 0 0 0.15 0.15 {hcenter=true}
T {OUTN_A} -360 -56 0 0 0.15 0.15 {hcenter=true}
T {INP_B} 400 44 0 0 0.15 0.15 {hcenter=true}
T {INN_B} 360 44 0 0 0.15 0.15 {hcenter=true}
T {CAL_B} 200 44 0 0 0.15 0.15 {hcenter=true}
T {TS_B} 160 44 0 0 0.15 0.15 {hcenter=true}
T {TM5_B} 40 44 0 0 0.15 0.15 {hcenter=true}
T {TM4_B} 80 44 0 0 0.15 0.15 {hcenter=true}
T {TM3_B} 120 44 0 0 0.15 0.15 {hcenter=true}
T {TM2_B} 320 44 0 0 0.15 0.15 {hcenter=true}
T {TM1_B} 280 44 0 0 0.15 0.15 {hcenter=true}
T {TM0_B} 240 44 0 0 0.15 0.15 {hcenter=true}
T {OUTP_B} 400 -56 0 0 0.15 0.15 {hcenter=true}
T {OUTN_B} 360 -56 0 0 0.15 0.15 {hcenter=true}
T {@symname} -40 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -500 -100 0 0 0.2 0.2 {}
