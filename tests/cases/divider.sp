divider
vsource top 0 1.2
rupper top middle 3k
rlower middle 0 1k
.control
op
echo "middle_v = $&v(middle)"
.endc
.end
