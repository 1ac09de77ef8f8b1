* next stage's input, 100 ohm differential with 100 fF a pin
rload outp outn 100
cloadp outp 0 100f
cloadn outn 0 100f
