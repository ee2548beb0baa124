* ---------------------------------------------------------------------------
* cm_step  latch common-mode step against the input's differential step
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
* the first EN pulse decides a -30 mV kick, the second the input under test;
* the input steps as EN falls, as the reference DAC does in the column. 2 mV
* is near the decision: inside the offset row's 2 mV, above the noise, and
* small enough that preamp and latch stay linear until EQ lets go.
vtest   test 0    0
vkick   kick 0    pulse(1 0 17.5n 100p 100p 1 1)
bdif    dif  0    v = -0.03*v(kick) + v(test)
bsp     sp   0    v = 0.32 + 0.5*v(dif)
bsn     sn   0    v = 0.32 - 0.5*v(dif)
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f

* ------------------------------- clock -------------------------------------
ven     ens  0    pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
ren     ens  en   500

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f
* open but for the metastable point's operating point, where it joins LP to LN
rtie    lp   ln   1e12
cdout   dout 0    5f
cdoutb  doutb 0   5f

* the supply as a vector, for the sources that the control section alters
.csparam rail={vdd}

* reltol and step as in the eq_latch bench, whose convergence check
* (doc/convergence.md) did not cover this figure
.option method=gear reltol=1e-5
.control
* ------------------------- latch common-mode step --------------------------
* The latch decides from its state when the equalizer lets go, against its
* metastable point (doc/comparator.md, "Latch common-mode step"). The point is
* the operating point with EN high at zero input and LP joined to LN, as a
* lasting equalizer would hold them. Each load order runs 0, +2 mV and -2 mV; all are read when EQ has
* fallen to a tenth of the supply (free), the zero-input common mode also 250 ps
* before EQ starts to fall (equalized), as eq_residual is.
alter vtest dc = 0
alter @vkick[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @ven[pulse] = [ $&rail $&rail 0 100p 100p 1 2 ]
alter rtie resistance = 1
op
let metastable_cm = (v(lp) + v(ln))/2
set metastable_cm = "$&metastable_cm"
destroy all
alter rtie resistance = 1e12
alter @vkick[pulse] = [ 1 0 17.5n 100p 100p 1 1 ]
alter @ven[pulse] = [ 0 $&rail 5n 100p 100p 12.4n 25n ]
let loads = vector(4)
let loads[0] = 10f
let loads[1] = 20f
let loads[2] = 20f
let loads[3] = 10f
let inputs = vector(3)
let inputs[1] = 2m
let inputs[2] = -2m
let c = 0
while c < 2
  alter cloadp capacitance = loads[2*c]
  alter cloadn capacitance = loads[2*c + 1]
  let n = 0
  while n < 3
    alter vtest dc = inputs[n]
    tran 20p 36n
    let cm = (v(lp) + v(ln))/2
    let split = v(lp) - v(ln)
    if n = 0
      let level = 0.9*rail
      meas tran eq_start when v(eqo)=$&level fall=2
      let level = 0.1*rail
      meas tran eq_free when v(eqo)=$&level fall=2
      let t_equalized = eq_start - 250p
      meas tran cm_equalized find cm at=$&t_equalized
      set cm_equalized = "$&cm_equalized"
      set t_free = "$&eq_free"
    end
    meas tran cm_free find cm at=$t_free
    meas tran split_free find split at=$t_free
    if n = 0
      set cm_free = "$&cm_free"
      set split_zero = "$&split_free"
    end
    if n = 1
      set split_plus = "$&split_free"
    end
    if n = 2
      set split_minus = "$&split_free"
    end
    destroy all
    let n = n + 1
  end
  * common-mode steps of each edge and the input's differential step, mV
  let cm_step_en_mv = 1000*($cm_equalized - $metastable_cm)
  let cm_step_release_mv = 1000*($cm_free - $cm_equalized)
  let step_plus = 1000*($split_plus - $split_zero)
  let step_minus = 1000*($split_zero - $split_minus)
  let dm_step_mv = step_plus
  if step_minus < dm_step_mv
    let dm_step_mv = step_minus
  end
  print cm_step_en_mv cm_step_release_mv dm_step_mv
  * no figure unless both inputs step LP - LN their own way
  if dm_step_mv <= 0
    echo cm_step_ratio = undecided
  else
    let cm_step_ratio = abs(cm_step_en_mv + cm_step_release_mv)/dm_step_mv
    print cm_step_ratio
  end
  let c = c + 1
end
.endc
.end
