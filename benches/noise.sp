sikel-strip noise: .noise through the chain, with the small-signal gain and the tail at each trim code
.include ../netlist/sikel_strip.spice
.include core.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  foreach electrons 25000 2500
    alterparam nelectrons = $electrons
    reset
    tran 0.1n 350n
    wrdata pulse_{$code}_{$electrons}.txt v(outp)-v(outn)
  end
  noise v(outp,outn) istrip dec 20 1k 1g 1
  * noise leaves its integrated plot current; setplot noise2 would go back to the first code's
  print all > noise_{$code}.txt
end
.endc
.end
