* ==============================================================================
* divider.spice   TSPC 9 to 16 divider with injection restart
* ==============================================================================
* A 2/3 prescaler on the ring clock feeds a four-bit Johnson counter that counts
* prescaler cycles. The Johnson counter runs from a loaded state to the
* terminal state 1110 in 4 + 2*mc2 + mc1 prescaler cycles, and the prescaler
* swallows one ring period in state 1000 and one more in the first cycle after
* the load when mc0 is set, so the count is 9 + mc ring periods. The load edge
* is the terminal count. mc2 and mc1 enter through the load and mc0 through
* the flag k, so every mc bit is read at the terminal count and none later.
* This costs a fifth counter flop but lets mc change anywhere between two
* terminal counts. The slow paths (flag, divide-by-4, arming) are static or
* refreshed every prescaler cycle, because a TSPC node left floating for a
* whole 25 ns count drifts at 125 C.

.subckt divider vreg vdd vss clk mc0 mc1 mc2 inj_en sel div divq

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* small first stage keeps the load on the ring tap near one fanout
xck1n  ck_n clk  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xck1p  ck_n clk  vreg vreg sg13_lv_pmos w=0.7u l=0.13u ng=1
* drives the six clocked gates of the prescaler, about 12 fF
xck2n  ck   ck_n vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=2
xck2p  ck   ck_n vreg vreg sg13_lv_pmos w=2u l=0.13u ng=2

* ------------------------------------------------------------------------------
* 2/3 prescaler
* ------------------------------------------------------------------------------
* a' = NOR(a, b*sw), b' = a + rst. The cycle is (1,0) (0,1) [(0,0)] and a rises
* once a cycle. While rst is high sw is forced high and the prescaler parks in
* (0,1), whose successor is (1,0) once rst and sw fall.

* flop a, input stage: the three-high pmos stack is 2x wide to charge xa
* within the 0.8 ns half period at ss
xa1p1  pa1  a    vreg vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xa1p2  pa2  b    pa1  vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xa1p3  pa2  sw   pa1  vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xa1p4  xa   ck   pa2  vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xa1n1  xa   a    vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xa1n2  xa   b    na1  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xa1n3  na1  sw   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
* flop a, precharge stage: a wide pull-down keeps the clock-edge dip short
xa2p   ya   ck   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xa2n1  ya   xa   na2  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xa2n2  na2  ck   vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
* flop a, output stage: drives the buffer and its own input, about 6 fF, which
* the output nmos must discharge within a clock-high phase with 0.25 V of
* overdrive at slow-cold
xa3p   a    ya   vreg vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xa3n1  a    ck   na3  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xa3n2  na3  ya   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* flop b, input stage NAND(a_n, hold_n); hold_n is rst_n one gate later, which
* is soon enough because (1,1) steps to (0,1) just as (1,0) does
xb1p1  pb1  a_n  vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xb1p2  pb1  hold_n vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xb1p3  xb   ck   pb1  vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xb1n1  xb   a_n  nb1  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1n2  nb1  hold_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* flop b, precharge and output stages as flop a
xb2p   yb   ck   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xb2n1  yb   xb   nb2  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xb2n2  nb2  ck   vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xb3p   b    yb   vreg vreg sg13_lv_pmos w=1.2u l=0.13u ng=1
xb3n1  b    ck   nb3  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xb3n2  nb3  yb   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* Counter clock c0 = NOR(a_n, rst), about 20 fF into the 15 clocked gates of
* the counter. It is held low while rst is high, so the counter stays in its
* parked state even if the prescaler makes one more cycle on its way to park.
* c0 opens the slowest loop: c0, a counter flop, the s1 decode and sw must
* settle within two ring periods, 3.2 ns.
xan_n  a_n  a    vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xan_p  a_n  a    vreg vreg sg13_lv_pmos w=0.9u l=0.13u ng=1
xc0_n1 c0   a_n  vss  vss  sg13_lv_nmos w=1.6u l=0.13u ng=2
xc0_n2 c0   rst  vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xc0_p1 pc0  rst  vreg vreg sg13_lv_pmos w=3.6u l=0.13u ng=3
xc0_p2 c0   a_n  pc0  vreg sg13_lv_pmos w=3.6u l=0.13u ng=3

* swallow select sw = s1 + k + rst, a NAND of the active-low terms. rst_n is at
* the top of the stack so that the release reaches the prescaler quickly.
xs1p1  s1_n j0   vreg vreg sg13_lv_pmos w=0.4u l=0.13u ng=1
xs1p2  s1_n j1_n vreg vreg sg13_lv_pmos w=0.4u l=0.13u ng=1
xs1n1  s1_n j0   ns1  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xs1n2  ns1  j1_n vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xswp1  sw   rst_n vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xswp2  sw   s1_n vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xswp3  sw   k_n  vreg vreg sg13_lv_pmos w=0.8u l=0.13u ng=1
xswn1  sw   rst_n nsw1 vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xswn2  nsw1 s1_n nsw2 vss  sg13_lv_nmos w=1.2u l=0.13u ng=1
xswn3  nsw2 k_n  vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Johnson counter on c0
* ------------------------------------------------------------------------------
* State J0..J3 is stored as j0, j1_n, j2_n, j3_n so that every input stage is a
* single inverting gate. t marks the terminal state 1110; its successor is the
* load value 0000, 0001, 0011 or 0111 for mc[2:1] = 0 to 3. Input stages are
* small: the counter has a whole prescaler cycle (3.2 ns) to settle.

* J0' = NOR(J3, t)
xf01p1 p01  j3   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf01p2 p02  t    p01  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf01p3 x0   c0   p02  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf01n1 x0   j3   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xf01n2 x0   t    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xf02p  y0   c0   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xf02n1 y0   x0   n02  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf02n2 n02  c0   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf03p  j0   y0   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf03n1 j0   c0   n03  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xf03n2 n03  y0   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1

* J1' = J0 (t_n + mc2 mc1), stored inverted
xf11p1 p11  j0   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf11p2 p12  t_n  vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf11p3 p11  mc2  p12  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf11p4 p11  mc1  p12  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf11p5 x1   c0   p11  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf11n1 x1   j0   n11  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf11n2 n11  t_n  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf11n3 n11  mc2  n12  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf11n4 n12  mc1  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf12p  y1   c0   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xf12n1 y1   x1   n13  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf12n2 n13  c0   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf13p  j1_n y1   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf13n1 j1_n c0   n14  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xf13n2 n14  y1   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xi1n   j1   j1_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p   j1   j1_n vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1

* J2' = J1 (t_n + mc2), stored inverted
xf21p1 p21  j1   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf21p2 p22  t_n  vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf21p3 p21  mc2  p22  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf21p4 x2   c0   p21  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf21n1 x2   j1   n21  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf21n2 n21  t_n  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf21n3 n21  mc2  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf22p  y2   c0   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xf22n1 y2   x2   n23  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf22n2 n23  c0   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf23p  j2_n y2   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf23n1 j2_n c0   n24  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xf23n2 n24  y2   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xi2n   j2   j2_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p   j2   j2_n vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1

* J3' = J2 (t_n + mc2 + mc1), stored inverted
xf31p1 p31  j2   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf31p2 p32  t_n  vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf31p3 p33  mc2  p32  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf31p4 p31  mc1  p33  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf31p5 x3   c0   p31  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf31n1 x3   j2   n31  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf31n2 n31  t_n  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf31n3 n31  mc2  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf31n4 n31  mc1  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xf32p  y3   c0   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xf32n1 y3   x3   n33  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf32n2 n33  c0   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xf33p  j3_n y3   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xf33n1 j3_n c0   n34  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xf33n2 n34  y3   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xi3n   j3   j3_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p   j3   j3_n vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1

* terminal state t = J2 J3_n
xtnp1  t_n  j2   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xtnp2  t_n  j3_n vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xtnn1  t_n  j2   ntn  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xtnn2  ntn  j3_n vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xtn    t    t_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp    t    t_n  vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1

* flag k = t mc0 for the first cycle after the load, stored inverted
xfk1p1 pk1  t    vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xfk1p2 pk1  mc0  vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xfk1p3 xk   c0   pk1  vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xfk1n1 xk   t    nk1  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xfk1n2 nk1  mc0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xfk2p  yk   c0   vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xfk2n1 yk   xk   nk2  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xfk2n2 nk2  c0   vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xfk3p  k_n  yk   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
xfk3n1 k_n  c0   nk3  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xfk3n2 nk3  yk   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1

* park in the terminal state with k clear; c0 is held low while parked, so
* the output stages float and these devices set them without contention
xr0    j0   hold_n vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xr1    j1_n rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr2    j2_n rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xr3    j3_n hold_n vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xrk    k_n  hold_n vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* div rises at the load edge, when J0 falls
xdvn   div  j0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xdvp   div  j0   vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Arming on inj_en, release on the first sel
* ------------------------------------------------------------------------------
* m is cleared while inj_en is low and set by the first sel pulse, so rst is
* high from the rise of inj_en to the rise of that sel. Release takes about
* 0.3 ns, which puts it between the last tap edge before the injection and the
* first edge that the injected edge makes. The latch is ratioed: its feedback
* inverter is long and narrow so that sel and inj_en overwrite it.
xmn1   m    m_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp1   m    m_n  vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn2   m_n  m    vss  vss  sg13_lv_nmos w=0.15u l=1u ng=1
xmp2   m_n  m    vreg vreg sg13_lv_pmos w=0.15u l=1u ng=1
xmset  m_n  sel  vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xmclr  m_n  inj_en vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1
* rst_n = NAND(inj_en, m_n) drives only the swallow gate and the inverter, so
* that release reaches the prescaler first; flop b and the parking devices
* follow on rst and hold_n
xrnp1  rst_n inj_en vreg vreg sg13_lv_pmos w=0.3u l=0.13u ng=1
xrnp2  rst_n m_n  vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1
xrnn1  rst_n m_n  nrn  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xrnn2  nrn  inj_en vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xrsn   rst  rst_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xrsp   rst  rst_n vreg vreg sg13_lv_pmos w=0.5u l=0.13u ng=1
xhdn   hold_n rst  vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xhdp   hold_n rst  vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Divide by 4 and level shift
* ------------------------------------------------------------------------------
* Three static latches on vdd form a twisted ring that takes one step per
* count (r3 <- r2 in state 0000, r2 <- r1 in 1100, r1 <- not r3 in 1110), so
* r3 changes on every second terminal count. Each write is a pull-down gated
* by a state decode. A decode that ends is switched off directly by a flop
* output, while the next one starts one inverter later, so no write overlaps
* the one it reads.
* The latch pmos are weak so that the vreg-level decodes can overwrite them.

* latch r1
xl1n1  r1   r1_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl1p1  r1   r1_n vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1
xl1n2  r1_n r1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl1p2  r1_n r1   vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1
* latch r2
xl2n1  r2   r2_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl2p1  r2   r2_n vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1
xl2n2  r2_n r2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl2p2  r2_n r2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1
* latch r3
xl3n1  r3   r3_n vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl3p1  r3   r3_n vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1
xl3n2  r3_n r3   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xl3p2  r3_n r3   vdd  vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1

* r3 <- r2 in state 0000 (div j3_n)
xw3a   r3_n r2   w3   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw3b   r3   r2_n w3   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw3c   w3   div  w3s  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xw3d   w3s  j3_n vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
* r2 <- r1 in state 1100 (j1 j2_n)
xw2a   r2_n r1   w2   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw2b   r2   r1_n w2   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw2c   w2   j1   w2s  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xw2d   w2s  j2_n vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
* r1 <- not r3 in state 1110 (j0 j2 j3_n)
xw1a   r1   r3   w1   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw1b   r1_n r3_n w1   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
xw1c   w1   j0   w1s  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xw1d   w1s  j2   w1t  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xw1e   w1t  j3_n vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer on vdd
xqn    divq r3_n vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xqp    divq r3_n vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ck_n ck_n vss 1f
cw_ck   ck   vss 2f
cw_xa   xa   vss 0.5f
cw_pa1  pa1  vss 0.3f
cw_pa2  pa2  vss 0.3f
cw_na1  na1  vss 0.3f
cw_ya   ya   vss 0.5f
cw_na2  na2  vss 0.3f
cw_na3  na3  vss 0.3f
cw_a    a    vss 1f
cw_xb   xb   vss 0.5f
cw_pb1  pb1  vss 0.3f
cw_nb1  nb1  vss 0.3f
cw_yb   yb   vss 0.5f
cw_nb2  nb2  vss 0.3f
cw_nb3  nb3  vss 0.3f
cw_b    b    vss 1f
cw_a_n  a_n  vss 0.5f
cw_c0   c0   vss 2f
cw_pc0  pc0  vss 0.5f
cw_s1_n s1_n vss 0.5f
cw_ns1  ns1  vss 0.3f
cw_sw   sw   vss 1f
cw_nsw1 nsw1 vss 0.3f
cw_nsw2 nsw2 vss 0.3f
cw_x0   x0   vss 0.5f
cw_p01  p01  vss 0.3f
cw_p02  p02  vss 0.3f
cw_y0   y0   vss 0.5f
cw_n02  n02  vss 0.3f
cw_n03  n03  vss 0.3f
cw_j0   j0   vss 1.5f
cw_x1   x1   vss 0.5f
cw_p11  p11  vss 0.3f
cw_p12  p12  vss 0.3f
cw_n11  n11  vss 0.3f
cw_n12  n12  vss 0.3f
cw_y1   y1   vss 0.5f
cw_n13  n13  vss 0.3f
cw_n14  n14  vss 0.3f
cw_j1_n j1_n vss 1f
cw_j1   j1   vss 1f
cw_x2   x2   vss 0.5f
cw_p21  p21  vss 0.3f
cw_p22  p22  vss 0.3f
cw_n21  n21  vss 0.3f
cw_y2   y2   vss 0.5f
cw_n23  n23  vss 0.3f
cw_n24  n24  vss 0.3f
cw_j2_n j2_n vss 1f
cw_j2   j2   vss 1f
cw_x3   x3   vss 0.5f
cw_p31  p31  vss 0.3f
cw_p32  p32  vss 0.3f
cw_p33  p33  vss 0.3f
cw_n31  n31  vss 0.3f
cw_y3   y3   vss 0.5f
cw_n33  n33  vss 0.3f
cw_n34  n34  vss 0.3f
cw_j3_n j3_n vss 1f
cw_j3   j3   vss 1f
cw_t_n  t_n  vss 1f
cw_ntn  ntn  vss 0.3f
cw_t    t    vss 1f
cw_xk   xk   vss 0.5f
cw_pk1  pk1  vss 0.3f
cw_nk1  nk1  vss 0.3f
cw_yk   yk   vss 0.5f
cw_nk2  nk2  vss 0.3f
cw_nk3  nk3  vss 0.3f
cw_k_n  k_n  vss 1f
cw_m    m    vss 0.5f
cw_m_n  m_n  vss 1f
cw_nrn  nrn  vss 0.3f
cw_rst   rst   vss 1.5f
cw_rst_n rst_n vss 1f
cw_hold_n hold_n vss 2f
cw_r1   r1   vss 0.5f
cw_r1_n r1_n vss 0.5f
cw_r2   r2   vss 0.5f
cw_r2_n r2_n vss 0.5f
cw_r3   r3   vss 0.5f
cw_r3_n r3_n vss 1f
cw_w1   w1   vss 0.3f
cw_w1s  w1s  vss 0.3f
cw_w1t  w1t  vss 0.3f
cw_w2   w2   vss 0.3f
cw_w2s  w2s  vss 0.3f
cw_w3   w3   vss 0.3f
cw_w3s  w3s  vss 0.3f

.ends divider
