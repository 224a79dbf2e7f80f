* Range and trim pins, driven through 10 kOhm
* The code is a node voltage so that a DC sweep or an alter of vcode can step it. Each bit rounds it before
* taking its floor, since a swept node can land a hair below an integer.
vcode code 0 {code}
vlo lodrive 0 {vdd*lowrange}
rlo lodrive lo 10k
btrim4 trim4drive 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
btrim3 trim3drive 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
btrim2 trim2drive 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
btrim1 trim1drive 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
btrim0 trim0drive 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
rtrim4 trim4drive trim4 10k
rtrim3 trim3drive trim3 10k
rtrim2 trim2drive trim2 10k
rtrim1 trim1drive trim1 10k
rtrim0 trim0drive trim0 10k
