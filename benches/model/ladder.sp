quefold model block: ladder taps at the operating point
.include ../supplies.sp

xladder VREFP VREFN T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 0 ladder

.control
op
set wr_singlescale
set wr_vecnames
wrdata ladder.txt v(VREFN) v(T01) v(T02) v(T03) v(T04) v(T05) v(T06) v(T07) v(T08) v(T09) v(T10) v(T11) v(T12) v(T13) v(T14) v(T15) v(T16) v(T17) v(T18) v(T19) v(T20) v(T21) v(T22) v(T23) v(T24) v(T25) v(T26) v(T27) v(T28) v(T29) v(T30) v(T31) v(VREFP)
.endc
.end
