* lane_small: two rails, a continued X line, a pad with no supply and a block split further down
.subckt lane_small vdd vddd vss a b c out padp padn

Xdiv1 a c1 vddd vss div
Xdiv2 c1 c2 vddd vss div

Xbuf0 a b s0 vdd vss buf
Xbuf1 b a
+ s1 vdd vss buf

Xout s0 s1 padp padn vdd vss stage
Xpad padp vss pad

Cw_s0 s0 vss 1f
.ends lane_small
