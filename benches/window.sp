* tutquad input common-mode window
* Each point starts from its neighbour's solution: the walk reaches each grid corner in 125 mV
* steps and moves one common mode from 1.2 to 1.8 V in 50 mV steps.

.include ../ip/tq_conv.spice
.include ../ip/tq_bias.spice
.include ../ip/tq_vd.spice
.include ../ip/tq_top.spice
.include ../ip/tutquad.spice
.include fixture.spice

* KLU, because with Sparse the walk at slow_cold and fast_hot fell into gmin stepping point after
* point and ran past 20 minutes.
.option gmin=1e-10 klu

* environment under the name the fixture's .nodeset uses
.subckt tqw_env OUT VMID VDD VSS
cl OUT VSS 5p
rl OUT nin 1k
xnext nin VMID VDD VSS tqb_next
.ends tqw_env

vdd vdd 0 {vdd}
vref vrs 0 1.2
rref vrs vref 1k

* walk, typed out by benches/post/window.py walk
vs s 0 0
bxd xd 0 v = pwl(v(s), 0,0, 1,0.125, 2,0.25, 3,0.375, 4,0.5, 5,0.5, 6,0.5, 7,0.5, 8,0.5, 9,0.5, 10,0.5, 11,0.5, 12,0.5, 13,0.5, 14,0.5, 15,0.5, 16,0.5, 17,0.5, 18,0.5, 19,0.5, 20,0.5, 21,0.5, 22,0.5, 23,0.5, 24,0.5, 25,0.5, 26,0.5, 27,0.5, 28,0.5, 29,0.375, 30,0.25, 31,0.125, 32,0, 33,0.125, 34,0.25, 35,0.375, 36,0.5, 37,0.5, 38,0.5, 39,0.5, 40,0.5, 41,0.5, 42,0.5, 43,0.5, 44,0.5, 45,0.5, 46,0.5, 47,0.5, 48,0.5, 49,0.5, 50,0.5, 51,0.5, 52,0.5, 53,0.5, 54,0.5, 55,0.5, 56,0.5, 57,0.5, 58,0.5, 59,0.5, 60,0.5, 61,0.375, 62,0.25, 63,0.125, 64,0, 65,-0.125, 66,-0.25, 67,-0.375, 68,-0.5, 69,-0.5, 70,-0.5, 71,-0.5, 72,-0.5, 73,-0.5, 74,-0.5, 75,-0.5, 76,-0.5, 77,-0.5, 78,-0.5, 79,-0.5, 80,-0.5, 81,-0.5, 82,-0.5, 83,-0.5, 84,-0.5, 85,-0.5, 86,-0.5, 87,-0.5, 88,-0.5, 89,-0.5, 90,-0.5, 91,-0.5, 92,-0.5, 93,-0.375, 94,-0.25, 95,-0.125, 96,-0, 97,-0.125, 98,-0.25, 99,-0.375, 100,-0.5, 101,-0.5, 102,-0.5, 103,-0.5, 104,-0.5, 105,-0.5, 106,-0.5, 107,-0.5, 108,-0.5, 109,-0.5, 110,-0.5, 111,-0.5, 112,-0.5, 113,-0.5, 114,-0.5, 115,-0.5, 116,-0.5, 117,-0.5, 118,-0.5, 119,-0.5, 120,-0.5, 121,-0.5, 122,-0.5, 123,-0.5, 124,-0.5, 125,-0.375, 126,-0.25, 127,-0.125, 128,-0, 129,0.125, 130,0.25, 131,0.375, 132,0.5, 133,0.5, 134,0.5, 135,0.5, 136,0.5, 137,0.5, 138,0.5, 139,0.5, 140,0.5, 141,0.5, 142,0.5, 143,0.5, 144,0.5, 145,0.5, 146,0.5, 147,0.5, 148,0.5, 149,0.5, 150,0.5, 151,0.5, 152,0.5, 153,0.5, 154,0.5, 155,0.5, 156,0.5, 157,0.375, 158,0.25, 159,0.125, 160,0, 161,0.125, 162,0.25, 163,0.375, 164,0.5, 165,0.5, 166,0.5, 167,0.5, 168,0.5, 169,0.5, 170,0.5, 171,0.5, 172,0.5, 173,0.5, 174,0.5, 175,0.5, 176,0.5, 177,0.5, 178,0.5, 179,0.5, 180,0.5, 181,0.5, 182,0.5, 183,0.5, 184,0.5, 185,0.5, 186,0.5, 187,0.5, 188,0.5, 189,0.375, 190,0.25, 191,0.125, 192,0, 193,-0.125, 194,-0.25, 195,-0.375, 196,-0.5, 197,-0.5, 198,-0.5, 199,-0.5, 200,-0.5, 201,-0.5, 202,-0.5, 203,-0.5, 204,-0.5, 205,-0.5, 206,-0.5, 207,-0.5, 208,-0.5, 209,-0.5, 210,-0.5, 211,-0.5, 212,-0.5, 213,-0.5, 214,-0.5, 215,-0.5, 216,-0.5, 217,-0.5, 218,-0.5, 219,-0.5, 220,-0.5, 221,-0.375, 222,-0.25, 223,-0.125, 224,-0, 225,-0.125, 226,-0.25, 227,-0.375, 228,-0.5, 229,-0.5, 230,-0.5, 231,-0.5, 232,-0.5, 233,-0.5, 234,-0.5, 235,-0.5, 236,-0.5, 237,-0.5, 238,-0.5, 239,-0.5, 240,-0.5, 241,-0.5, 242,-0.5, 243,-0.5, 244,-0.5, 245,-0.5, 246,-0.5, 247,-0.5, 248,-0.5, 249,-0.5, 250,-0.5, 251,-0.5, 252,-0.5, 253,-0.375, 254,-0.25, 255,-0.125, 256,-0)
byd yd 0 v = pwl(v(s), 0,0, 1,0.125, 2,0.25, 3,0.375, 4,0.5, 5,0.5, 6,0.5, 7,0.5, 8,0.5, 9,0.5, 10,0.5, 11,0.5, 12,0.5, 13,0.5, 14,0.5, 15,0.5, 16,0.5, 17,0.5, 18,0.5, 19,0.5, 20,0.5, 21,0.5, 22,0.5, 23,0.5, 24,0.5, 25,0.5, 26,0.5, 27,0.5, 28,0.5, 29,0.375, 30,0.25, 31,0.125, 32,0, 33,-0.125, 34,-0.25, 35,-0.375, 36,-0.5, 37,-0.5, 38,-0.5, 39,-0.5, 40,-0.5, 41,-0.5, 42,-0.5, 43,-0.5, 44,-0.5, 45,-0.5, 46,-0.5, 47,-0.5, 48,-0.5, 49,-0.5, 50,-0.5, 51,-0.5, 52,-0.5, 53,-0.5, 54,-0.5, 55,-0.5, 56,-0.5, 57,-0.5, 58,-0.5, 59,-0.5, 60,-0.5, 61,-0.375, 62,-0.25, 63,-0.125, 64,-0, 65,-0.125, 66,-0.25, 67,-0.375, 68,-0.5, 69,-0.5, 70,-0.5, 71,-0.5, 72,-0.5, 73,-0.5, 74,-0.5, 75,-0.5, 76,-0.5, 77,-0.5, 78,-0.5, 79,-0.5, 80,-0.5, 81,-0.5, 82,-0.5, 83,-0.5, 84,-0.5, 85,-0.5, 86,-0.5, 87,-0.5, 88,-0.5, 89,-0.5, 90,-0.5, 91,-0.5, 92,-0.5, 93,-0.375, 94,-0.25, 95,-0.125, 96,-0, 97,0.125, 98,0.25, 99,0.375, 100,0.5, 101,0.5, 102,0.5, 103,0.5, 104,0.5, 105,0.5, 106,0.5, 107,0.5, 108,0.5, 109,0.5, 110,0.5, 111,0.5, 112,0.5, 113,0.5, 114,0.5, 115,0.5, 116,0.5, 117,0.5, 118,0.5, 119,0.5, 120,0.5, 121,0.5, 122,0.5, 123,0.5, 124,0.5, 125,0.375, 126,0.25, 127,0.125, 128,0, 129,0.125, 130,0.25, 131,0.375, 132,0.5, 133,0.5, 134,0.5, 135,0.5, 136,0.5, 137,0.5, 138,0.5, 139,0.5, 140,0.5, 141,0.5, 142,0.5, 143,0.5, 144,0.5, 145,0.5, 146,0.5, 147,0.5, 148,0.5, 149,0.5, 150,0.5, 151,0.5, 152,0.5, 153,0.5, 154,0.5, 155,0.5, 156,0.5, 157,0.375, 158,0.25, 159,0.125, 160,0, 161,-0.125, 162,-0.25, 163,-0.375, 164,-0.5, 165,-0.5, 166,-0.5, 167,-0.5, 168,-0.5, 169,-0.5, 170,-0.5, 171,-0.5, 172,-0.5, 173,-0.5, 174,-0.5, 175,-0.5, 176,-0.5, 177,-0.5, 178,-0.5, 179,-0.5, 180,-0.5, 181,-0.5, 182,-0.5, 183,-0.5, 184,-0.5, 185,-0.5, 186,-0.5, 187,-0.5, 188,-0.5, 189,-0.375, 190,-0.25, 191,-0.125, 192,-0, 193,-0.125, 194,-0.25, 195,-0.375, 196,-0.5, 197,-0.5, 198,-0.5, 199,-0.5, 200,-0.5, 201,-0.5, 202,-0.5, 203,-0.5, 204,-0.5, 205,-0.5, 206,-0.5, 207,-0.5, 208,-0.5, 209,-0.5, 210,-0.5, 211,-0.5, 212,-0.5, 213,-0.5, 214,-0.5, 215,-0.5, 216,-0.5, 217,-0.5, 218,-0.5, 219,-0.5, 220,-0.5, 221,-0.375, 222,-0.25, 223,-0.125, 224,-0, 225,0.125, 226,0.25, 227,0.375, 228,0.5, 229,0.5, 230,0.5, 231,0.5, 232,0.5, 233,0.5, 234,0.5, 235,0.5, 236,0.5, 237,0.5, 238,0.5, 239,0.5, 240,0.5, 241,0.5, 242,0.5, 243,0.5, 244,0.5, 245,0.5, 246,0.5, 247,0.5, 248,0.5, 249,0.5, 250,0.5, 251,0.5, 252,0.5, 253,0.375, 254,0.25, 255,0.125, 256,0)
bxc xc 0 v = pwl(v(s), 0,1.5, 1,1.5, 2,1.5, 3,1.5, 4,1.5, 5,1.45, 6,1.4, 7,1.35, 8,1.3, 9,1.25, 10,1.2, 11,1.25, 12,1.3, 13,1.35, 14,1.4, 15,1.45, 16,1.5, 17,1.55, 18,1.6, 19,1.65, 20,1.7, 21,1.75, 22,1.8, 23,1.75, 24,1.7, 25,1.65, 26,1.6, 27,1.55, 28,1.5, 29,1.5, 30,1.5, 31,1.5, 32,1.5, 33,1.5, 34,1.5, 35,1.5, 36,1.5, 37,1.45, 38,1.4, 39,1.35, 40,1.3, 41,1.25, 42,1.2, 43,1.25, 44,1.3, 45,1.35, 46,1.4, 47,1.45, 48,1.5, 49,1.55, 50,1.6, 51,1.65, 52,1.7, 53,1.75, 54,1.8, 55,1.75, 56,1.7, 57,1.65, 58,1.6, 59,1.55, 60,1.5, 61,1.5, 62,1.5, 63,1.5, 64,1.5, 65,1.5, 66,1.5, 67,1.5, 68,1.5, 69,1.45, 70,1.4, 71,1.35, 72,1.3, 73,1.25, 74,1.2, 75,1.25, 76,1.3, 77,1.35, 78,1.4, 79,1.45, 80,1.5, 81,1.55, 82,1.6, 83,1.65, 84,1.7, 85,1.75, 86,1.8, 87,1.75, 88,1.7, 89,1.65, 90,1.6, 91,1.55, 92,1.5, 93,1.5, 94,1.5, 95,1.5, 96,1.5, 97,1.5, 98,1.5, 99,1.5, 100,1.5, 101,1.45, 102,1.4, 103,1.35, 104,1.3, 105,1.25, 106,1.2, 107,1.25, 108,1.3, 109,1.35, 110,1.4, 111,1.45, 112,1.5, 113,1.55, 114,1.6, 115,1.65, 116,1.7, 117,1.75, 118,1.8, 119,1.75, 120,1.7, 121,1.65, 122,1.6, 123,1.55, 124,1.5, 125,1.5, 126,1.5, 127,1.5, 128,1.5, 129,1.5, 130,1.5, 131,1.5, 132,1.5, 133,1.5, 134,1.5, 135,1.5, 136,1.5, 137,1.5, 138,1.5, 139,1.5, 140,1.5, 141,1.5, 142,1.5, 143,1.5, 144,1.5, 145,1.5, 146,1.5, 147,1.5, 148,1.5, 149,1.5, 150,1.5, 151,1.5, 152,1.5, 153,1.5, 154,1.5, 155,1.5, 156,1.5, 157,1.5, 158,1.5, 159,1.5, 160,1.5, 161,1.5, 162,1.5, 163,1.5, 164,1.5, 165,1.5, 166,1.5, 167,1.5, 168,1.5, 169,1.5, 170,1.5, 171,1.5, 172,1.5, 173,1.5, 174,1.5, 175,1.5, 176,1.5, 177,1.5, 178,1.5, 179,1.5, 180,1.5, 181,1.5, 182,1.5, 183,1.5, 184,1.5, 185,1.5, 186,1.5, 187,1.5, 188,1.5, 189,1.5, 190,1.5, 191,1.5, 192,1.5, 193,1.5, 194,1.5, 195,1.5, 196,1.5, 197,1.5, 198,1.5, 199,1.5, 200,1.5, 201,1.5, 202,1.5, 203,1.5, 204,1.5, 205,1.5, 206,1.5, 207,1.5, 208,1.5, 209,1.5, 210,1.5, 211,1.5, 212,1.5, 213,1.5, 214,1.5, 215,1.5, 216,1.5, 217,1.5, 218,1.5, 219,1.5, 220,1.5, 221,1.5, 222,1.5, 223,1.5, 224,1.5, 225,1.5, 226,1.5, 227,1.5, 228,1.5, 229,1.5, 230,1.5, 231,1.5, 232,1.5, 233,1.5, 234,1.5, 235,1.5, 236,1.5, 237,1.5, 238,1.5, 239,1.5, 240,1.5, 241,1.5, 242,1.5, 243,1.5, 244,1.5, 245,1.5, 246,1.5, 247,1.5, 248,1.5, 249,1.5, 250,1.5, 251,1.5, 252,1.5, 253,1.5, 254,1.5, 255,1.5, 256,1.5)
byc yc 0 v = pwl(v(s), 0,1.5, 1,1.5, 2,1.5, 3,1.5, 4,1.5, 5,1.5, 6,1.5, 7,1.5, 8,1.5, 9,1.5, 10,1.5, 11,1.5, 12,1.5, 13,1.5, 14,1.5, 15,1.5, 16,1.5, 17,1.5, 18,1.5, 19,1.5, 20,1.5, 21,1.5, 22,1.5, 23,1.5, 24,1.5, 25,1.5, 26,1.5, 27,1.5, 28,1.5, 29,1.5, 30,1.5, 31,1.5, 32,1.5, 33,1.5, 34,1.5, 35,1.5, 36,1.5, 37,1.5, 38,1.5, 39,1.5, 40,1.5, 41,1.5, 42,1.5, 43,1.5, 44,1.5, 45,1.5, 46,1.5, 47,1.5, 48,1.5, 49,1.5, 50,1.5, 51,1.5, 52,1.5, 53,1.5, 54,1.5, 55,1.5, 56,1.5, 57,1.5, 58,1.5, 59,1.5, 60,1.5, 61,1.5, 62,1.5, 63,1.5, 64,1.5, 65,1.5, 66,1.5, 67,1.5, 68,1.5, 69,1.5, 70,1.5, 71,1.5, 72,1.5, 73,1.5, 74,1.5, 75,1.5, 76,1.5, 77,1.5, 78,1.5, 79,1.5, 80,1.5, 81,1.5, 82,1.5, 83,1.5, 84,1.5, 85,1.5, 86,1.5, 87,1.5, 88,1.5, 89,1.5, 90,1.5, 91,1.5, 92,1.5, 93,1.5, 94,1.5, 95,1.5, 96,1.5, 97,1.5, 98,1.5, 99,1.5, 100,1.5, 101,1.5, 102,1.5, 103,1.5, 104,1.5, 105,1.5, 106,1.5, 107,1.5, 108,1.5, 109,1.5, 110,1.5, 111,1.5, 112,1.5, 113,1.5, 114,1.5, 115,1.5, 116,1.5, 117,1.5, 118,1.5, 119,1.5, 120,1.5, 121,1.5, 122,1.5, 123,1.5, 124,1.5, 125,1.5, 126,1.5, 127,1.5, 128,1.5, 129,1.5, 130,1.5, 131,1.5, 132,1.5, 133,1.45, 134,1.4, 135,1.35, 136,1.3, 137,1.25, 138,1.2, 139,1.25, 140,1.3, 141,1.35, 142,1.4, 143,1.45, 144,1.5, 145,1.55, 146,1.6, 147,1.65, 148,1.7, 149,1.75, 150,1.8, 151,1.75, 152,1.7, 153,1.65, 154,1.6, 155,1.55, 156,1.5, 157,1.5, 158,1.5, 159,1.5, 160,1.5, 161,1.5, 162,1.5, 163,1.5, 164,1.5, 165,1.45, 166,1.4, 167,1.35, 168,1.3, 169,1.25, 170,1.2, 171,1.25, 172,1.3, 173,1.35, 174,1.4, 175,1.45, 176,1.5, 177,1.55, 178,1.6, 179,1.65, 180,1.7, 181,1.75, 182,1.8, 183,1.75, 184,1.7, 185,1.65, 186,1.6, 187,1.55, 188,1.5, 189,1.5, 190,1.5, 191,1.5, 192,1.5, 193,1.5, 194,1.5, 195,1.5, 196,1.5, 197,1.45, 198,1.4, 199,1.35, 200,1.3, 201,1.25, 202,1.2, 203,1.25, 204,1.3, 205,1.35, 206,1.4, 207,1.45, 208,1.5, 209,1.55, 210,1.6, 211,1.65, 212,1.7, 213,1.75, 214,1.8, 215,1.75, 216,1.7, 217,1.65, 218,1.6, 219,1.55, 220,1.5, 221,1.5, 222,1.5, 223,1.5, 224,1.5, 225,1.5, 226,1.5, 227,1.5, 228,1.5, 229,1.45, 230,1.4, 231,1.35, 232,1.3, 233,1.25, 234,1.2, 235,1.25, 236,1.3, 237,1.35, 238,1.4, 239,1.45, 240,1.5, 241,1.55, 242,1.6, 243,1.65, 244,1.7, 245,1.75, 246,1.8, 247,1.75, 248,1.7, 249,1.65, 250,1.6, 251,1.55, 252,1.5, 253,1.5, 254,1.5, 255,1.5, 256,1.5)

* balanced drive through 1 kOhm
bx1 x1s 0 v = v(xc) + 0.5 * v(xd)
bx2 x2s 0 v = v(xc) - 0.5 * v(xd)
by1 y1s 0 v = v(yc) + 0.5 * v(yd)
by2 y2s 0 v = v(yc) - 0.5 * v(yd)
rx1 x1s x1 1k
rx2 x2s x2 1k
ry1 y1s y1 1k
ry2 y2s y2 1k

xenv out vmid vdd 0 tqw_env
xdut vdd 0 vref x1 x2 y1 y2 out vmid tutquad

.control
let npts = 256
dc vs 0 $&npts 1
wrdata window_nom.txt v(xd) v(yd) v(xc) v(yc) v(out)
write window_nom.raw

* VREF 1 % low
alter vref dc = 1.188
dc vs 0 $&npts 1
wrdata window_lo.txt v(xd) v(yd) v(xc) v(yc) v(out)
write window_lo.raw

* VREF 1 % high
alter vref dc = 1.212
dc vs 0 $&npts 1
wrdata window_hi.txt v(xd) v(yd) v(xc) v(yc) v(out)
write window_hi.raw
shell sh $ROOT/sim/cpu_seconds.sh
.endc
.end
