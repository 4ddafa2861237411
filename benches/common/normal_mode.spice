* Normal mode: TEST_EN low (the sequencer held in reset), TCK low through its 1 kohm.
VTEN ten 0 0
VTCK tcks 0 0
