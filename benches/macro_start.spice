* Start state of the whole macro, typed out by benches/mkstim.tcl
.ic v(xmacro.xcolumn0.xcell0.q)=0 v(xmacro.xcolumn0.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell1.q)=0 v(xmacro.xcolumn0.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell2.q)=0 v(xmacro.xcolumn0.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell3.q)=0 v(xmacro.xcolumn0.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell4.q)=0 v(xmacro.xcolumn0.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell5.q)=0 v(xmacro.xcolumn0.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell6.q)=0 v(xmacro.xcolumn0.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell7.q)=0 v(xmacro.xcolumn0.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell8.q)=0 v(xmacro.xcolumn0.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell9.q)=0 v(xmacro.xcolumn0.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell10.q)=0 v(xmacro.xcolumn0.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell11.q)=0 v(xmacro.xcolumn0.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell12.q)=0 v(xmacro.xcolumn0.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell13.q)=0 v(xmacro.xcolumn0.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell14.q)=0 v(xmacro.xcolumn0.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn0.xcell15.q)=0 v(xmacro.xcolumn0.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn0.xout.lq)=0 v(xmacro.xcolumn0.xout.lqb)={vdd}
.ic v(xmacro.xcolumn1.xcell0.q)=0 v(xmacro.xcolumn1.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell1.q)=0 v(xmacro.xcolumn1.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell2.q)=0 v(xmacro.xcolumn1.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell3.q)=0 v(xmacro.xcolumn1.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell4.q)=0 v(xmacro.xcolumn1.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell5.q)=0 v(xmacro.xcolumn1.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell6.q)=0 v(xmacro.xcolumn1.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell7.q)=0 v(xmacro.xcolumn1.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell8.q)=0 v(xmacro.xcolumn1.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell9.q)=0 v(xmacro.xcolumn1.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell10.q)=0 v(xmacro.xcolumn1.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell11.q)=0 v(xmacro.xcolumn1.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell12.q)=0 v(xmacro.xcolumn1.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell13.q)=0 v(xmacro.xcolumn1.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell14.q)=0 v(xmacro.xcolumn1.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn1.xcell15.q)=0 v(xmacro.xcolumn1.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn1.xout.lq)=0 v(xmacro.xcolumn1.xout.lqb)={vdd}
.ic v(xmacro.xcolumn2.xcell0.q)=0 v(xmacro.xcolumn2.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell1.q)=0 v(xmacro.xcolumn2.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell2.q)=0 v(xmacro.xcolumn2.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell3.q)=0 v(xmacro.xcolumn2.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell4.q)=0 v(xmacro.xcolumn2.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell5.q)=0 v(xmacro.xcolumn2.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell6.q)=0 v(xmacro.xcolumn2.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell7.q)=0 v(xmacro.xcolumn2.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell8.q)=0 v(xmacro.xcolumn2.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell9.q)=0 v(xmacro.xcolumn2.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell10.q)=0 v(xmacro.xcolumn2.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell11.q)=0 v(xmacro.xcolumn2.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell12.q)=0 v(xmacro.xcolumn2.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell13.q)=0 v(xmacro.xcolumn2.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell14.q)=0 v(xmacro.xcolumn2.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn2.xcell15.q)=0 v(xmacro.xcolumn2.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn2.xout.lq)=0 v(xmacro.xcolumn2.xout.lqb)={vdd}
.ic v(xmacro.xcolumn3.xcell0.q)=0 v(xmacro.xcolumn3.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell1.q)=0 v(xmacro.xcolumn3.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell2.q)=0 v(xmacro.xcolumn3.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell3.q)=0 v(xmacro.xcolumn3.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell4.q)=0 v(xmacro.xcolumn3.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell5.q)=0 v(xmacro.xcolumn3.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell6.q)=0 v(xmacro.xcolumn3.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell7.q)=0 v(xmacro.xcolumn3.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell8.q)=0 v(xmacro.xcolumn3.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell9.q)=0 v(xmacro.xcolumn3.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell10.q)=0 v(xmacro.xcolumn3.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell11.q)=0 v(xmacro.xcolumn3.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell12.q)=0 v(xmacro.xcolumn3.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell13.q)=0 v(xmacro.xcolumn3.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell14.q)=0 v(xmacro.xcolumn3.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn3.xcell15.q)=0 v(xmacro.xcolumn3.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn3.xout.lq)=0 v(xmacro.xcolumn3.xout.lqb)={vdd}
.ic v(xmacro.xcolumn4.xcell0.q)=0 v(xmacro.xcolumn4.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell1.q)=0 v(xmacro.xcolumn4.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell2.q)=0 v(xmacro.xcolumn4.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell3.q)=0 v(xmacro.xcolumn4.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell4.q)=0 v(xmacro.xcolumn4.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell5.q)=0 v(xmacro.xcolumn4.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell6.q)=0 v(xmacro.xcolumn4.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell7.q)=0 v(xmacro.xcolumn4.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell8.q)=0 v(xmacro.xcolumn4.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell9.q)=0 v(xmacro.xcolumn4.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell10.q)=0 v(xmacro.xcolumn4.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell11.q)=0 v(xmacro.xcolumn4.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell12.q)=0 v(xmacro.xcolumn4.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell13.q)=0 v(xmacro.xcolumn4.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell14.q)=0 v(xmacro.xcolumn4.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn4.xcell15.q)=0 v(xmacro.xcolumn4.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn4.xout.lq)=0 v(xmacro.xcolumn4.xout.lqb)={vdd}
.ic v(xmacro.xcolumn5.xcell0.q)=0 v(xmacro.xcolumn5.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell1.q)=0 v(xmacro.xcolumn5.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell2.q)=0 v(xmacro.xcolumn5.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell3.q)=0 v(xmacro.xcolumn5.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell4.q)=0 v(xmacro.xcolumn5.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell5.q)=0 v(xmacro.xcolumn5.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell6.q)=0 v(xmacro.xcolumn5.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell7.q)=0 v(xmacro.xcolumn5.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell8.q)=0 v(xmacro.xcolumn5.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell9.q)=0 v(xmacro.xcolumn5.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell10.q)=0 v(xmacro.xcolumn5.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell11.q)=0 v(xmacro.xcolumn5.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell12.q)=0 v(xmacro.xcolumn5.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell13.q)=0 v(xmacro.xcolumn5.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell14.q)=0 v(xmacro.xcolumn5.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn5.xcell15.q)=0 v(xmacro.xcolumn5.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn5.xout.lq)=0 v(xmacro.xcolumn5.xout.lqb)={vdd}
.ic v(xmacro.xcolumn6.xcell0.q)=0 v(xmacro.xcolumn6.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell1.q)=0 v(xmacro.xcolumn6.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell2.q)=0 v(xmacro.xcolumn6.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell3.q)=0 v(xmacro.xcolumn6.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell4.q)=0 v(xmacro.xcolumn6.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell5.q)=0 v(xmacro.xcolumn6.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell6.q)=0 v(xmacro.xcolumn6.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell7.q)=0 v(xmacro.xcolumn6.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell8.q)=0 v(xmacro.xcolumn6.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell9.q)=0 v(xmacro.xcolumn6.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell10.q)=0 v(xmacro.xcolumn6.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell11.q)=0 v(xmacro.xcolumn6.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell12.q)=0 v(xmacro.xcolumn6.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell13.q)=0 v(xmacro.xcolumn6.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell14.q)=0 v(xmacro.xcolumn6.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn6.xcell15.q)=0 v(xmacro.xcolumn6.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn6.xout.lq)=0 v(xmacro.xcolumn6.xout.lqb)={vdd}
.ic v(xmacro.xcolumn7.xcell0.q)=0 v(xmacro.xcolumn7.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell1.q)=0 v(xmacro.xcolumn7.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell2.q)=0 v(xmacro.xcolumn7.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell3.q)=0 v(xmacro.xcolumn7.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell4.q)=0 v(xmacro.xcolumn7.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell5.q)=0 v(xmacro.xcolumn7.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell6.q)=0 v(xmacro.xcolumn7.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell7.q)=0 v(xmacro.xcolumn7.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell8.q)=0 v(xmacro.xcolumn7.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell9.q)=0 v(xmacro.xcolumn7.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell10.q)=0 v(xmacro.xcolumn7.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell11.q)=0 v(xmacro.xcolumn7.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell12.q)=0 v(xmacro.xcolumn7.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell13.q)=0 v(xmacro.xcolumn7.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell14.q)=0 v(xmacro.xcolumn7.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn7.xcell15.q)=0 v(xmacro.xcolumn7.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn7.xout.lq)=0 v(xmacro.xcolumn7.xout.lqb)={vdd}
.ic v(xmacro.xcolumn8.xcell0.q)=0 v(xmacro.xcolumn8.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell1.q)=0 v(xmacro.xcolumn8.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell2.q)=0 v(xmacro.xcolumn8.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell3.q)=0 v(xmacro.xcolumn8.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell4.q)=0 v(xmacro.xcolumn8.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell5.q)=0 v(xmacro.xcolumn8.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell6.q)=0 v(xmacro.xcolumn8.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell7.q)=0 v(xmacro.xcolumn8.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell8.q)=0 v(xmacro.xcolumn8.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell9.q)=0 v(xmacro.xcolumn8.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell10.q)=0 v(xmacro.xcolumn8.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell11.q)=0 v(xmacro.xcolumn8.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell12.q)=0 v(xmacro.xcolumn8.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell13.q)=0 v(xmacro.xcolumn8.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell14.q)=0 v(xmacro.xcolumn8.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn8.xcell15.q)=0 v(xmacro.xcolumn8.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn8.xout.lq)=0 v(xmacro.xcolumn8.xout.lqb)={vdd}
.ic v(xmacro.xcolumn9.xcell0.q)=0 v(xmacro.xcolumn9.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell1.q)=0 v(xmacro.xcolumn9.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell2.q)=0 v(xmacro.xcolumn9.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell3.q)=0 v(xmacro.xcolumn9.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell4.q)=0 v(xmacro.xcolumn9.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell5.q)=0 v(xmacro.xcolumn9.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell6.q)=0 v(xmacro.xcolumn9.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell7.q)=0 v(xmacro.xcolumn9.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell8.q)=0 v(xmacro.xcolumn9.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell9.q)=0 v(xmacro.xcolumn9.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell10.q)=0 v(xmacro.xcolumn9.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell11.q)=0 v(xmacro.xcolumn9.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell12.q)=0 v(xmacro.xcolumn9.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell13.q)=0 v(xmacro.xcolumn9.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell14.q)=0 v(xmacro.xcolumn9.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn9.xcell15.q)=0 v(xmacro.xcolumn9.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn9.xout.lq)=0 v(xmacro.xcolumn9.xout.lqb)={vdd}
.ic v(xmacro.xcolumn10.xcell0.q)=0 v(xmacro.xcolumn10.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell1.q)=0 v(xmacro.xcolumn10.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell2.q)=0 v(xmacro.xcolumn10.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell3.q)=0 v(xmacro.xcolumn10.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell4.q)=0 v(xmacro.xcolumn10.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell5.q)=0 v(xmacro.xcolumn10.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell6.q)=0 v(xmacro.xcolumn10.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell7.q)=0 v(xmacro.xcolumn10.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell8.q)=0 v(xmacro.xcolumn10.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell9.q)=0 v(xmacro.xcolumn10.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell10.q)=0 v(xmacro.xcolumn10.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell11.q)=0 v(xmacro.xcolumn10.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell12.q)=0 v(xmacro.xcolumn10.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell13.q)=0 v(xmacro.xcolumn10.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell14.q)=0 v(xmacro.xcolumn10.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn10.xcell15.q)=0 v(xmacro.xcolumn10.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn10.xout.lq)=0 v(xmacro.xcolumn10.xout.lqb)={vdd}
.ic v(xmacro.xcolumn11.xcell0.q)=0 v(xmacro.xcolumn11.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell1.q)=0 v(xmacro.xcolumn11.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell2.q)=0 v(xmacro.xcolumn11.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell3.q)=0 v(xmacro.xcolumn11.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell4.q)=0 v(xmacro.xcolumn11.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell5.q)=0 v(xmacro.xcolumn11.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell6.q)=0 v(xmacro.xcolumn11.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell7.q)=0 v(xmacro.xcolumn11.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell8.q)=0 v(xmacro.xcolumn11.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell9.q)=0 v(xmacro.xcolumn11.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell10.q)=0 v(xmacro.xcolumn11.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell11.q)=0 v(xmacro.xcolumn11.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell12.q)=0 v(xmacro.xcolumn11.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell13.q)=0 v(xmacro.xcolumn11.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell14.q)=0 v(xmacro.xcolumn11.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn11.xcell15.q)=0 v(xmacro.xcolumn11.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn11.xout.lq)=0 v(xmacro.xcolumn11.xout.lqb)={vdd}
.ic v(xmacro.xcolumn12.xcell0.q)=0 v(xmacro.xcolumn12.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell1.q)=0 v(xmacro.xcolumn12.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell2.q)=0 v(xmacro.xcolumn12.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell3.q)=0 v(xmacro.xcolumn12.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell4.q)=0 v(xmacro.xcolumn12.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell5.q)=0 v(xmacro.xcolumn12.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell6.q)=0 v(xmacro.xcolumn12.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell7.q)=0 v(xmacro.xcolumn12.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell8.q)=0 v(xmacro.xcolumn12.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell9.q)=0 v(xmacro.xcolumn12.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell10.q)=0 v(xmacro.xcolumn12.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell11.q)=0 v(xmacro.xcolumn12.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell12.q)=0 v(xmacro.xcolumn12.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell13.q)=0 v(xmacro.xcolumn12.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell14.q)=0 v(xmacro.xcolumn12.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn12.xcell15.q)=0 v(xmacro.xcolumn12.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn12.xout.lq)=0 v(xmacro.xcolumn12.xout.lqb)={vdd}
.ic v(xmacro.xcolumn13.xcell0.q)=0 v(xmacro.xcolumn13.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell1.q)=0 v(xmacro.xcolumn13.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell2.q)=0 v(xmacro.xcolumn13.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell3.q)=0 v(xmacro.xcolumn13.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell4.q)=0 v(xmacro.xcolumn13.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell5.q)=0 v(xmacro.xcolumn13.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell6.q)=0 v(xmacro.xcolumn13.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell7.q)=0 v(xmacro.xcolumn13.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell8.q)=0 v(xmacro.xcolumn13.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell9.q)=0 v(xmacro.xcolumn13.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell10.q)=0 v(xmacro.xcolumn13.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell11.q)=0 v(xmacro.xcolumn13.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell12.q)=0 v(xmacro.xcolumn13.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell13.q)=0 v(xmacro.xcolumn13.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell14.q)=0 v(xmacro.xcolumn13.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn13.xcell15.q)=0 v(xmacro.xcolumn13.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn13.xout.lq)=0 v(xmacro.xcolumn13.xout.lqb)={vdd}
.ic v(xmacro.xcolumn14.xcell0.q)=0 v(xmacro.xcolumn14.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell1.q)=0 v(xmacro.xcolumn14.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell2.q)=0 v(xmacro.xcolumn14.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell3.q)=0 v(xmacro.xcolumn14.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell4.q)=0 v(xmacro.xcolumn14.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell5.q)=0 v(xmacro.xcolumn14.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell6.q)=0 v(xmacro.xcolumn14.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell7.q)=0 v(xmacro.xcolumn14.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell8.q)=0 v(xmacro.xcolumn14.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell9.q)=0 v(xmacro.xcolumn14.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell10.q)=0 v(xmacro.xcolumn14.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell11.q)=0 v(xmacro.xcolumn14.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell12.q)=0 v(xmacro.xcolumn14.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell13.q)=0 v(xmacro.xcolumn14.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell14.q)=0 v(xmacro.xcolumn14.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn14.xcell15.q)=0 v(xmacro.xcolumn14.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn14.xout.lq)=0 v(xmacro.xcolumn14.xout.lqb)={vdd}
.ic v(xmacro.xcolumn15.xcell0.q)=0 v(xmacro.xcolumn15.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell1.q)=0 v(xmacro.xcolumn15.xcell1.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell2.q)=0 v(xmacro.xcolumn15.xcell2.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell3.q)=0 v(xmacro.xcolumn15.xcell3.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell4.q)=0 v(xmacro.xcolumn15.xcell4.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell5.q)=0 v(xmacro.xcolumn15.xcell5.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell6.q)=0 v(xmacro.xcolumn15.xcell6.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell7.q)=0 v(xmacro.xcolumn15.xcell7.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell8.q)=0 v(xmacro.xcolumn15.xcell8.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell9.q)=0 v(xmacro.xcolumn15.xcell9.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell10.q)=0 v(xmacro.xcolumn15.xcell10.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell11.q)=0 v(xmacro.xcolumn15.xcell11.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell12.q)=0 v(xmacro.xcolumn15.xcell12.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell13.q)=0 v(xmacro.xcolumn15.xcell13.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell14.q)=0 v(xmacro.xcolumn15.xcell14.qb)={vdd}
.ic v(xmacro.xcolumn15.xcell15.q)=0 v(xmacro.xcolumn15.xcell15.qb)={vdd}
.ic v(xmacro.xcolumn15.xout.lq)=0 v(xmacro.xcolumn15.xout.lqb)={vdd}
