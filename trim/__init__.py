# Production trim of wattle-bias
