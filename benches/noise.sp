sikel-strip noise: .noise through the chain, with the small-signal gain and the tail at each trim code
.include ../netlist/sikel_strip.spice
.include core.inc

.control
set wr_singlescale
set wr_vecnames
set filetype=binary
save v(outp) v(outn)
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  foreach electrons 25000 2500
    alterparam nelectrons = $electrons
    reset
    tran 0.1n 350n
    wrdata pulse_{$code}_{$electrons}.txt v(outp)-v(outn)
  end
  * the field's convention beside the strip's: 2,500 electrons in all as a delta of 1 ns; a strip pulse
  * of N electrons carries 10 N, so the delta is nelectrons = 250
  alterparam nelectrons = 250
  alterparam tstrip = 1n
  alterparam trise = 0.1n
  reset
  tran 0.1n 350n
  wrdata delta_{$code}_2500.txt v(outp)-v(outn)
  alterparam tstrip = 200n
  alterparam trise = 1n
  noise v(outp,outn) istrip dec 20 1k 1g 1
  * noise leaves its integrated plot current; setplot noise2 would go back to the first code's
  print all > noise_{$code}.txt
  * the plot before it holds each device's spectrum, for the noise budget by band
  setplot previous
  write spectrum_{$code}.raw
end
.endc
.end
