* Shared models
