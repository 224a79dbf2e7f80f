* straight-line fit of a DC transfer
* Reads the vectors light (input current, A) and out (output current, A) of the sweep just
* run, in either direction. The slope is the least-squares fit, and nonlin_pct is the largest
* distance of out from the fitted line in % of the fitted span, slope times the swept range.
let fitted = 0
let points = length(light)
let light_span = vecmax(light) - vecmin(light)

if (points ge 3) and (length(out) eq points) and (light_span gt 0)
  let light_offset = light - mean(light)
  let out_offset = out - mean(out)
  let slope = mean(light_offset*out_offset)/mean(light_offset*light_offset)
  let deviation = vecmax(abs(out_offset - slope*light_offset))
  let full_scale = abs(slope*light_span)
  * a flat or garbled output leaves no span, or a NaN that fails every comparison
  if full_scale gt 0
    let nonlin_pct = 100*deviation/full_scale
    let fitted = nonlin_pct ge 0
  end
end

if fitted eq 0
  echo "linearity: sweep too short, flat or unequal in length, no figure printed"
end
