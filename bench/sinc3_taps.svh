// The sinc3 filter's 382 taps, as the convolution of three boxes of RATIO ones, and the word that
// they give for the bits recorded up to an edge. The including module sets RATIO and TAPS and
// declares its bit record, history, before this include.
longint taps [TAPS];

initial begin
    longint box [RATIO];
    longint twice [2 * RATIO - 1];

    foreach (box[i]) box[i] = 1;
    foreach (twice[i]) twice[i] = 0;
    foreach (taps[i]) taps[i] = 0;
    foreach (box[i]) foreach (box[j]) twice[i + j] += box[i] * box[j];
    foreach (twice[i]) foreach (box[j]) taps[i + j] += twice[i] * box[j];
end

function automatic longint convolve(int last);
    longint sum = 0;
    for (int k = 0; k < TAPS && k <= last; k++)
        sum += taps[k] * history[last - k];
    return sum;
endfunction
