# Behavioural model of wattle-bias
