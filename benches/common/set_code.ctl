* set_code.ctl    trim bits of one code
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. Drives the sources Vt4 to Vt0
* with the bits of the vector code, a one at the voltage of the vector supply.

* range check
* A code outside 0 to 31 would drive a trim source below ground or above the
* supply, so it voids the run.
if code < 0 | code > 31 | code <> floor(code)
  echo "Error: set_code.ctl: code = $&code is not a whole number from 0 to 31"
  quit 1
end

alter Vt0 dc = supply * (code - 2 * floor(code / 2))
alter Vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
alter Vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
alter Vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
alter Vt4 dc = supply * floor(code / 16)
