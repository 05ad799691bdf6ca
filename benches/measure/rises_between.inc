* number of upward crossings of rises_level by the vector rises_sig between the times rises_from and
* rises_to. A crossing counts only where both of its samples lie in the window, so a signal that is
* already high when the window opens adds nothing
* a window that is not set stops here with an error, where the loop would only warn and count zero
let rises_span = rises_to - rises_from
let rises_count = 0
let rises_time = time
let rises_n = length(rises_sig)
let rises_i = 1
while rises_i lt rises_n
  if rises_time[rises_i - 1] ge rises_from
    if rises_time[rises_i] le rises_to
      if rises_sig[rises_i] gt rises_level
        if rises_sig[rises_i - 1] le rises_level
          let rises_count = rises_count + 1
        end
      end
    end
  end
  let rises_i = rises_i + 1
end
