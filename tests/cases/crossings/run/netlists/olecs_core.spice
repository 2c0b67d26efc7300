* extracted core stand-in for the crossings table tests
