# Layout checks of the drawn blocks
