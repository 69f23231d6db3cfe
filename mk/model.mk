# The real-number model's bench at one corner, outside the sign-off: make model CORNER=slow_cold

.PHONY: model

model: rtl
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER) --out build/model
