sizing delay

* corner
.lib @models@/cornerMOSlv.lib @mos@
.lib @models@/cornerRES.lib @res@
.temp @temp@
.option seed=1
.param vdd=@vdd@
.include @cells@
.include @bias@

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* ideal pulse, shaped by one stage so that each driver sees a CML edge
VP p vdd pulse(-0.8 0 2n 50p 50p 10n 20n)
VP_N p_n vdd pulse(0 -0.8 2n 50p 50p 10n 20n)
xshape p p_n s s_n vbn vdd 0 cmlbuf_x1

* fanout of one
xdrv1 s s_n a1 a_n1 vbn vdd 0 cmlbuf_x1
xdut1 a1 a_n1 y1 y_n1 vbn vdd 0 cmlbuf_x1
xfo1 y1 y_n1 z1 z_n1 vbn vdd 0 cmlbuf_x1

* fanout of four
xdrv4 s s_n a4 a_n4 vbn vdd 0 cmlbuf_x1
xdut4 a4 a_n4 y4 y_n4 vbn vdd 0 cmlbuf_x1
xfo4_1 y4 y_n4 z4_1 z_n4_1 vbn vdd 0 cmlbuf_x1
xfo4_2 y4 y_n4 z4_2 z_n4_2 vbn vdd 0 cmlbuf_x1
xfo4_3 y4 y_n4 z4_3 z_n4_3 vbn vdd 0 cmlbuf_x1
xfo4_4 y4 y_n4 z4_4 z_n4_4 vbn vdd 0 cmlbuf_x1

.control
tran 10p 22n

* differential 50% crossings, one rising and one falling edge
foreach fanout 1 4
  let input = v(a$fanout) - v(a_n$fanout)
  let output = v(y$fanout) - v(y_n$fanout)
  meas tran rise trig input val=0 rise=1 targ output val=0 rise=1
  meas tran fall trig input val=0 fall=1 targ output val=0 fall=1
  echo sizing 1 delay_fo$fanout $&rise
  echo sizing 2 delay_fo$fanout $&fall
end
.endc

.end
