v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 560 80 560 {}
L 4 -80 -40 -80 560 {}
L 4 80 -40 80 560 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -75 -5 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=coarse dir=in}
T {coarse} -75 -25 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=row7 dir=in}
T {row7} -75 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=row6 dir=in}
T {row6} -75 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=row5 dir=in}
T {row5} -75 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=row4 dir=in}
T {row4} -75 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=row3 dir=in}
T {row3} -75 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=row2 dir=in}
T {row2} -75 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=row1 dir=in}
T {row1} -75 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=row0 dir=in}
T {row0} -75 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=col15 dir=in}
T {col15} -75 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=col14 dir=in}
T {col14} -75 195 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=col13 dir=in}
T {col13} -75 215 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=col12 dir=in}
T {col12} -75 235 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=col11 dir=in}
T {col11} -75 255 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=col10 dir=in}
T {col10} -75 275 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=col9 dir=in}
T {col9} -75 295 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=col8 dir=in}
T {col8} -75 315 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=col7 dir=in}
T {col7} -75 335 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=col6 dir=in}
T {col6} -75 355 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=col5 dir=in}
T {col5} -75 375 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=col4 dir=in}
T {col4} -75 395 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=col3 dir=in}
T {col3} -75 415 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=col2 dir=in}
T {col2} -75 435 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=col1 dir=in}
T {col1} -75 455 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=col0 dir=in}
T {col0} -75 475 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=clk_rise dir=out}
T {clk_rise} 75 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=clk_fall dir=out}
T {clk_fall} 75 15 0 1 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=vdd dir=inout}
T {vdd} -75 495 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=vss dir=inout}
T {vss} -75 515 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
