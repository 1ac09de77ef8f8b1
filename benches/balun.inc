* ideal balun, 1:1, from the single-ended node p to the floating pair inp, inn
ebalunp inp balunmid p 0 0.5
ebalunn balunmid inn p 0 0.5
fbalun p 0 ebalunp -1
