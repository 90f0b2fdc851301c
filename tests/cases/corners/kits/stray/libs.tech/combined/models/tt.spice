* Typical models
