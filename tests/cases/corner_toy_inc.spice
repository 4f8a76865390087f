* toy corner bench through an include; results named by 'set res', corner label by 'set corner'
.include corner_toy_inc.inc
.control
set corner = tt
set res = somewhere_else.txt
op
let id_ma = -i(vdd)*1000
echo "power_mw $corner $&id_ma" > $res
.endc
.end
