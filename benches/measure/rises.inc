* number of upward crossings of rises_level by the vector rises_sig
let rises_count = 0
let rises_n = length(rises_sig)
let rises_i = 1
while rises_i lt rises_n
  if rises_sig[rises_i] gt rises_level
    if rises_sig[rises_i - 1] le rises_level
      let rises_count = rises_count + 1
    end
  end
  let rises_i = rises_i + 1
end
