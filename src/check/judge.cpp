#include "check/judge.h"

#include <cstdio>
#include <fstream>
#include <sstream>

#include "error.h"

namespace cuvol::check {

Pending Pending::read(const std::filesystem::path& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot read the list of open items " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return parse(text.str(), path.string());
}

Pending Pending::parse(const std::string& text, const std::string& source)
{
    Pending pending;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::size_t start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;
        std::size_t end = line.find_first_of(" \t", start);
        std::string key = line.substr(start, end == std::string::npos ? std::string::npos : end - start);
        std::string reason;
        if (end != std::string::npos) {
            std::size_t from = line.find_first_not_of(" \t", end);
            if (from != std::string::npos)
                reason = line.substr(from);
        }
        while (!reason.empty() && (reason.back() == '\r' || reason.back() == ' '))
            reason.pop_back();
        if (key.find(':') == std::string::npos || reason.empty())
            throw Error(source + ":" + std::to_string(number) + ": a row is KEY and its reason: " + line);
        if (key.compare(0, 6, "paths:") == 0)
            throw Error(source + ":" + std::to_string(number) + ": timed paths are an accuracy gate and never stand on the list: " + key);
        pending.rows_.emplace_back(key, reason);
    }
    return pending;
}

bool key_matches(const std::string& pattern, const std::string& key)
{
    // '*' stands for any run of characters
    std::size_t p = 0, k = 0, star = std::string::npos, resume = 0;
    while (k < key.size()) {
        if (p < pattern.size() && pattern[p] == '*') {
            star = p++;
            resume = k;
        } else if (p < pattern.size() && pattern[p] == key[k]) {
            ++p;
            ++k;
        } else if (star != std::string::npos) {
            p = star + 1;
            k = ++resume;
        } else {
            return false;
        }
    }
    while (p < pattern.size() && pattern[p] == '*')
        ++p;
    return p == pattern.size();
}

const std::string* Pending::reason(const std::string& key) const
{
    for (const auto& [pattern, reason] : rows_) {
        if (key_matches(pattern, key))
            return &reason;
    }
    return nullptr;
}

Verdict judge(const std::string& check, const std::vector<Item>& items, const Pending& pending, std::ostream& out)
{
    Verdict verdict;
    out << check << "\n";
    if (items.empty()) {
        verdict.empty = true;
        out << "  nothing to judge: FAIL\n";
        return verdict;
    }

    std::size_t width = 4;
    for (const Item& item : items)
        width = std::max(width, item.key.size());
    char line[512];
    std::snprintf(line, sizeof line, "  %-*s %12s %12s  %s\n", static_cast<int>(width), "item", "figure", "bound", "verdict");
    out << line;
    for (const Item& item : items) {
        const std::string* listed = pending.reason(item.key);
        std::string word;
        if (item.pass && listed) {
            word = "passes but is listed: remove its row";
            ++verdict.stale_rows;
        } else if (item.pass) {
            word = "pass";
        } else if (listed) {
            word = "miss, listed: " + *listed;
            ++verdict.listed_misses;
        } else {
            word = "MISS";
            ++verdict.misses;
        }
        char figure[32];
        char bound[32];
        std::snprintf(figure, sizeof figure, "%.4g %s", item.figure, item.unit.c_str());
        std::snprintf(bound, sizeof bound, "%.4g %s", item.bound, item.unit.c_str());
        std::snprintf(line, sizeof line, "  %-*s %12s %12s  %s", static_cast<int>(width), item.key.c_str(), figure, bound,
                      word.c_str());
        out << line << (item.note.empty() ? "" : "  (" + item.note + ")") << "\n";
    }
    std::string prefix = items.front().key.substr(0, items.front().key.find(':') + 1);
    for (const auto& [pattern, reason] : pending.rows()) {
        if (pattern.compare(0, prefix.size(), prefix) != 0)
            continue;
        bool measured = false;
        for (const Item& item : items)
            measured = measured || key_matches(pattern, item.key);
        if (!measured)
            out << "  " << pattern << " is listed but not measured in this run: " << reason << "\n";
    }
    out << "  " << items.size() << " items, " << verdict.misses << " unlisted misses, " << verdict.listed_misses
        << " listed misses, " << verdict.stale_rows << " rows to remove: " << (verdict.passed() ? "PASS" : "FAIL")
        << "\n";
    return verdict;
}

}
