.control
* FIND VCTL FOR 35 DB
* Reach this block only through signoff, which inlines it. ngspice alone reads a $ in an
* included control block as the start of a comment and breaks the search. Each operating point
* is solved after a reset, because an operating point that starts from the last analysis'
* solution can miss and fall back to a transient operating point.
op
let supply = v(vdd)
setplot const
let low = 0
let high = op1.supply
let iteration = 0
while iteration < 16
  setplot const
  let middle = (low + high) / 2
  reset
  alter vctl_source dc = $&middle
  ac lin 1 40meg 40meg
  let gain = real(db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
  set gain_now = "$&gain"
  destroy
  setplot const
  if $gain_now > 35
    let low = middle
  else
    let high = middle
  end
  let iteration = iteration + 1
end
alter vctl_source dc = $&middle
echo "vctl_35db = $&middle"
.endc
