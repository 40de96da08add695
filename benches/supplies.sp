* supply, and the ladder ends from bench references through 10 ohm
vdd vdd 0 {vdd}
vrefp refp 0 1.45
vrefn refn 0 0.95
rrefp refp VREFP 10
rrefn refn VREFN 10
