* One data column of 16 cells

* The bitlines' wiring is in the drawn cells, which abut along the column.

.subckt array_column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell
.ends
