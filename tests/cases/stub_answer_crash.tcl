# Stub answer: a bug in the model, with no SAMPLER or TABLE error code
error "can't read \"width\": no such variable"
