* Normal mode: TEST_EN low (the sequencer held in reset) and TCK low, each through its 1 kohm.
VTEN tens 0 0
VTCK tcks 0 0
