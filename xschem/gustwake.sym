v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -380 -60 260 -60 {}
L 4 260 -60 260 60 {}
L 4 260 60 -380 60 {}
L 4 -380 60 -380 -60 {}
L 4 -320 -80 -320 -60 {}
L 4 -360 -80 -360 -60 {}
L 4 -280 80 -280 60 {}
L 4 -240 80 -240 60 {}
L 4 240 80 240 60 {}
L 4 -160 -80 -160 -60 {}
L 4 -120 -80 -120 -60 {}
L 4 -40 80 -40 60 {}
L 4 0 80 0 60 {}
L 4 120 80 120 60 {}
L 4 80 80 80 60 {}
L 4 40 80 40 60 {}
L 4 -160 80 -160 60 {}
L 4 -120 80 -120 60 {}
L 4 -80 80 -80 60 {}
L 4 -280 -80 -280 -60 {}
L 4 -240 -80 -240 -60 {}
B 5 -322.5 -82.5 -317.5 -77.5 {name=VDD dir=inout}
B 5 -362.5 -82.5 -357.5 -77.5 {name=VSS dir=inout}
B 5 -282.5 77.5 -277.5 82.5 {name=INP dir=in}
B 5 -242.5 77.5 -237.5 82.5 {name=INN dir=in}
B 5 237.5 77.5 242.5 82.5 {name=IBIAS dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=CLK dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=PD dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=CAL dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=TS dir=in}
B 5 117.5 77.5 122.5 82.5 {name=TM5 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=TM4 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=TM3 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=TM2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TM1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TM0 dir=in}
B 5 -282.5 -82.5 -277.5 -77.5 {name=OUTP dir=out}
B 5 -242.5 -82.5 -237.5 -77.5 {name=OUTN dir=out}
T {VDD} -320 -56 0 0 0.15 0.15 {hcenter=true}
T {VSS} -360 -56 0 0 0.15 0.15 {hcenter=true}
T {INP} -280 44 0 0 0.15 0.15 {hcenter=true}
T {INN} -240 44 0 0 0.15 0.15 {hcenter=true}
T {IBIAS} 240 44 0 0 0.15 0.15 {hcenter=true}
T {CLK} -160 -56 0 0 0.15 0.15 {hcenter=true}
T {PD} -120 -56 0 0 0.15 0.15 {hcenter=true}
T {CAL} -40 44 0 0 0.15 0.15 {hcenter=true}
T {TS} 0 44 0 0 0.15 0.15 {hcenter=true}
T {TM5} 120 44 0 0 0.15 0.15 {hcenter=true}
T {TM4} 80 44 0 0 0.15 0.15 {hcenter=true}
T {TM3} 40 44 0 0 0.15 0.15 {hcenter=true}
T {TM2} -160 44 0 0 0.15 0.15 {hcenter=true}
T {TM1} -120 44 0 0 0.15 0.15 {hcenter=true}
T {TM0} -80 44 0 0 0.15 0.15 {hcenter=true}
T {OUTP} -280 -56 0 0 0.15 0.15 {hcenter=true}
T {OUTN} -240 -56 0 0 0.15 0.15 {hcenter=true}
T {@symname} -60 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -380 -100 0 0 0.2 0.2 {}
