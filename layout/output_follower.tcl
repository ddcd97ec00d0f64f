# output_follower: the follower drawing with its own sizes, a wider out and no cap

set cell output_follower
array set size {
    pair    {   5  0.35  2  12 }
    tail    {   6  0.5   4  16 }
    source  {   4  0.5   4  10 }
    casc    {   5  0.2   8   1 }
    pcref   {   5  0.2   4   1 }
    diode   { 0.9  0.2   1   1 }
    mirror  { 2.4  0.3   1   1 }
}

# out carries the 1 pF load current
set out_width 1.2

set pair_dummies 0
set paired_sources 1

source layout/follower.tcl
