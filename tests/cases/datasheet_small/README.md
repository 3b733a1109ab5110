# Smallquad

Smallquad makes four phases of a test clock.

```
ref --> pll --> ck0 ck90
```

## Results

Nothing here.
