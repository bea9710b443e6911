* model: supply loss of the whole circuit, IN low, for the regulated drain of the transistors
.include benches/failsafe.inc
.end
