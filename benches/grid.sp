* tutquad DC error over the 9 by 9 grid
* The walk is a staircase in time read at the end of each hold, because a DC sweep of it fell into
* gmin stepping point after point at slow_cold on the extracted core.

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* KLU: every operating point of the whole circuit falls into gmin stepping (design note 79), and
* KLU takes a tenth to a third of Sparse's time there; the mismatch benches stay on Sparse.
* gmin = 100 pS, as in the scale and start-up benches: with KLU and tq_vd's clamp unit this
* bench's first operating point failed at one corner (the CI run on 19fe1e8).
.option klu gmin=1e-10

vdd vdd 0 {vdd}

* walk (vs, bxd, byd from benches/gen_walks.py)
vs s 0 pwl(0 0 20u 0 25u 1 40u 1 45u 2 60u 2 65u 3 80u 3 85u 4 100u 4 105u 5 120u 5 125u 6 140u 6 145u 7 160u 7 165u 8 180u 8 185u 9 200u 9 205u 10 220u 10 225u 11 240u 11 245u 12 260u 12 265u 13 280u 13 285u 14 300u 14 305u 15 320u 15 325u 16 340u 16 345u 17 360u 17 365u 18 380u 18 385u 19 400u 19 405u 20 420u 20 425u 21 440u 21 445u 22 460u 22 465u 23 480u 23 485u 24 500u 24 505u 25 520u 25 525u 26 540u 26 545u 27 560u 27 565u 28 580u 28 585u 29 600u 29 605u 30 620u 30 625u 31 640u 31 645u 32 660u 32 665u 33 680u 33 685u 34 700u 34 705u 35 720u 35 725u 36 740u 36 745u 37 760u 37 765u 38 780u 38 785u 39 800u 39 805u 40 820u 40 825u 41 840u 41 845u 42 860u 42 865u 43 880u 43 885u 44 900u 44 905u 45 920u 45 925u 46 940u 46 945u 47 960u 47 965u 48 980u 48 985u 49 1000u 49 1005u 50 1020u 50 1025u 51 1040u 51 1045u 52 1060u 52 1065u 53 1080u 53 1085u 54 1100u 54 1105u 55 1120u 55 1125u 56 1140u 56 1145u 57 1160u 57 1165u 58 1180u 58 1185u 59 1200u 59 1205u 60 1220u 60 1225u 61 1240u 61 1245u 62 1260u 62 1265u 63 1280u 63 1285u 64 1300u 64 1305u 65 1320u 65 1325u 66 1340u 66 1345u 67 1360u 67 1365u 68 1380u 68 1385u 69 1400u 69 1405u 70 1420u 70 1425u 71 1440u 71 1445u 72 1460u 72 1465u 73 1480u 73 1485u 74 1500u 74 1505u 75 1520u 75 1525u 76 1540u 76 1545u 77 1560u 77 1565u 78 1580u 78 1585u 79 1600u 79 1605u 80 1620u 80 1625u 81 1640u 81 1645u 82 1660u 82 1665u 83 1680u 83 1685u 84 1700u 84)
bxd xd 0 v = pwl(v(s), 0,0, 1,-0.125, 2,-0.25, 3,-0.375, 4,-0.5, 5,-0.375, 6,-0.25, 7,-0.125, 8,0, 9,0.125, 10,0.25, 11,0.375, 12,0.5, 13,0.5, 14,0.375, 15,0.25, 16,0.125, 17,0, 18,-0.125, 19,-0.25, 20,-0.375, 21,-0.5, 22,-0.5, 23,-0.375, 24,-0.25, 25,-0.125, 26,0, 27,0.125, 28,0.25, 29,0.375, 30,0.5, 31,0.5, 32,0.375, 33,0.25, 34,0.125, 35,0, 36,-0.125, 37,-0.25, 38,-0.375, 39,-0.5, 40,-0.5, 41,-0.375, 42,-0.25, 43,-0.125, 44,0, 45,0.125, 46,0.25, 47,0.375, 48,0.5, 49,0.5, 50,0.375, 51,0.25, 52,0.125, 53,0, 54,-0.125, 55,-0.25, 56,-0.375, 57,-0.5, 58,-0.5, 59,-0.375, 60,-0.25, 61,-0.125, 62,0, 63,0.125, 64,0.25, 65,0.375, 66,0.5, 67,0.5, 68,0.375, 69,0.25, 70,0.125, 71,0, 72,-0.125, 73,-0.25, 74,-0.375, 75,-0.5, 76,-0.5, 77,-0.375, 78,-0.25, 79,-0.125, 80,0, 81,0.125, 82,0.25, 83,0.375, 84,0.5)
byd yd 0 v = pwl(v(s), 0,-0.5, 1,-0.5, 2,-0.5, 3,-0.5, 4,-0.5, 5,-0.5, 6,-0.5, 7,-0.5, 8,-0.5, 9,-0.5, 10,-0.5, 11,-0.5, 12,-0.5, 13,-0.375, 14,-0.375, 15,-0.375, 16,-0.375, 17,-0.375, 18,-0.375, 19,-0.375, 20,-0.375, 21,-0.375, 22,-0.25, 23,-0.25, 24,-0.25, 25,-0.25, 26,-0.25, 27,-0.25, 28,-0.25, 29,-0.25, 30,-0.25, 31,-0.125, 32,-0.125, 33,-0.125, 34,-0.125, 35,-0.125, 36,-0.125, 37,-0.125, 38,-0.125, 39,-0.125, 40,0, 41,0, 42,0, 43,0, 44,0, 45,0, 46,0, 47,0, 48,0, 49,0.125, 50,0.125, 51,0.125, 52,0.125, 53,0.125, 54,0.125, 55,0.125, 56,0.125, 57,0.125, 58,0.25, 59,0.25, 60,0.25, 61,0.25, 62,0.25, 63,0.25, 64,0.25, 65,0.25, 66,0.25, 67,0.375, 68,0.375, 69,0.375, 70,0.375, 71,0.375, 72,0.375, 73,0.375, 74,0.375, 75,0.375, 76,0.5, 77,0.5, 78,0.5, 79,0.5, 80,0.5, 81,0.5, 82,0.5, 83,0.5, 84,0.5)

xenv xd yd vdd vref x1 x2 y1 y2 out vmid 0 tqb_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
tran 20u 1700u 0 2.5u
write grid.raw
linearize v(out) v(xd) v(yd)
let err = abs(v(out) - 1.5 - 4 * v(xd) * v(yd))
let err_mv = 1000 * vecmax(err)
print err_mv
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
