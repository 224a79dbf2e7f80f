* input noise spectrum and its integral over 20 Hz to 40 kHz
* Runs .noise from v(sense) to the source named in the variable noise_source. The spectrum
* has 20 points a decade from 10 Hz, so every decade falls on a known index, and it is
* written to noise_spectrum.txt (Hz, A/rtHz). The integral is taken from a second, linear
* sweep in 10 Hz steps, whose integrated plot covers exactly the band.
noise v(sense) $noise_source dec 20 10 1meg
setplot previous

let on_grid = length(frequency) eq 101
let on_grid = on_grid and (abs(real(frequency[0])/10 - 1) lt 1e-6)
let on_grid = on_grid and (abs(real(frequency[100])/1e6 - 1) lt 1e-6)
let on_grid = on_grid and (vecmin(inoise_spectrum) gt 0)
if on_grid
  let in_10hz_fa = inoise_spectrum[0]*1e15
  let in_100hz_fa = inoise_spectrum[20]*1e15
  let in_1khz_fa = inoise_spectrum[40]*1e15
  let in_10khz_fa = inoise_spectrum[60]*1e15
  let in_100khz_fa = inoise_spectrum[80]*1e15
  let in_1mhz_fa = inoise_spectrum[100]*1e15
  print in_10hz_fa in_100hz_fa in_1khz_fa in_10khz_fa in_100khz_fa in_1mhz_fa
  wrdata noise_spectrum.txt inoise_spectrum
else
  echo "noise spectrum: sweep off its grid or not positive, no figure printed"
end

* integrated plot of the band
noise v(sense) $noise_source lin 3999 20 40k
if (length(inoise_total) eq 1) and (inoise_total gt 0)
  let in_band_pa = inoise_total*1e12
  print in_band_pa
else
  echo "noise band: no integrated noise, no figure printed"
end
