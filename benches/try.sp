* try bench
x1 d g 0 churm_try
vd d 0 1
vg g 0 0.6
.control
op
let i = -i(vd)
echo "try_i = $&i"
.endc
.end
