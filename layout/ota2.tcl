# ota2: the ota drawing with its own sizes and unit counts

set cell ota2
array set size {
    tail    {w 40   l 3    nf 6}
    pair    {w 20.5 l 1.2  nf 2}
    source  {w 12   l 2    nf 4}
    fold    {w 5    l 0.25 nf 24}
    mirror  {w 7.5  l 0.5  nf 6}
    pcasc   {w 6    l 1    nf 2}
}
set tail_order   {n a b b a a b d b a a b b a c}
set source_order {a b b a a b b a b a a p b b a b a a b b a a b}
# resistor unit: 4.6 um of res_high_po_2p85, the length of the bias cell's units that set the current
set res_length 4.6

source layout/ota.tcl
