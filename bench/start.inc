* Jujra defined start for whole-receiver transients
