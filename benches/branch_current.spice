* The Q2 branch current from the drop across R2b, which is 14.5 units, with the unit's own value
* read from the bench's 1 V test unit at the bench's temperature. The deck sets the variables vo
* and vbe2 to the VO and VBE2 nets.
let unit_ohms = -1/i(vunit)
let core_branch_ua = (v({$vo}) - v({$vbe2}))/(14.5*unit_ohms)*1e6
