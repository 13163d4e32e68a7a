* unity follower over two input windows, window1_low to window1_high and window2_low to
* window2_high with the first below the second; out is flat below, between and above them,
* except for a climb with a slope of 20 just below window2_low that brings out back to in
.subckt fvf_follower vdd vss in out ibias
.param climb = {window2_low - (window2_low - window1_high) / 20}
rbias ibias vss 50k
bout out vss v = pwl(v(in), -1, {window1_low}, {window1_low}, {window1_low},
+ {window1_high}, {window1_high}, {climb}, {window1_high}, {window2_low}, {window2_low},
+ {window2_high}, {window2_high}, 3, {window2_high})
.ends
