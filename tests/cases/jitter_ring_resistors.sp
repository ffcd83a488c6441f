* bootstrapped resistors on the known-answer ring's nodes
* Each resistor's far end follows its node through a unity-gain source, so the resistor carries no
* current and loads nothing in a transient, and a held node still sees its 4kT/R noise in .noise.
eboot1 boot1 0 n1 0 1
rnoise1 n1 boot1 820
eboot2 boot2 0 n2 0 1
rnoise2 n2 boot2 820
eboot3 boot3 0 n3 0 1
rnoise3 n3 boot3 820
