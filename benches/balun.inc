* ideal balun, 1:1, from the single-ended node p to the floating pair inp, inn
* the primary carries the differential current only, half of each secondary current
ebalunp inp balunmid p 0 0.5
ebalunn balunmid inn p 0 0.5
fbalunp p 0 ebalunp -0.5
fbalunn p 0 ebalunn -0.5
