* a deck around pairs_block
vdd vdd 0 3.3
xdut in out vdd 0 pairs_block
.end
