* Slow models
