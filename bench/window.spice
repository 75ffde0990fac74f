* try
.param vdd={vdd}
Xd A B G tcell
va A 0 0.4
vb B 0 0.4
vg G 0 0.1
.control
op
print -i(va)
echo "gds = 1"
.endc
.end
